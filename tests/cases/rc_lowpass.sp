RC low-pass: raw files of known content for the raw-file reader
* R = 1 kohm, C = 1 nF: corner 1/(2*pi*R*C) = 159.155 kHz.
* The input tone at 100 kHz reads |H| = -1.476 dB, phase -32.14 deg at the output.
* Writes .ac (complex) and .tran (real), each binary and ascii, and both plots
* appended in one binary file (tran first, then ac). Run: ngspice -b rc_lowpass.sp
.param rval=1k cval=1n ftone=100k

vin in 0 dc 0 ac 1 sin(0 1 {ftone})
r1 in out {rval}
c1 out 0 {cval}

.control
set num_threads=1
ac dec 50 1k 100meg
write rc_ac_bin.raw v(in) v(out)
set filetype=ascii
write rc_ac_ascii.raw v(in) v(out)
set filetype=binary
tran 0.1u 100u
write rc_tran_bin.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
set filetype=binary
set appendwrite
write rc_both.raw v(in) v(out)
setplot ac1
write rc_both.raw v(in) v(out)
.endc
.end
