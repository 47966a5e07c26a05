chain_ac: a chain of known gain at codes 0, 10, 20, 30, as the model bench's chain_ac.raw
* gain 10^(code/20) between a 100 kHz high-pass and a 25 MHz low-pass: code dB at 1 MHz
* less 0.05 dB. Run: ngspice -b chain_ac.sp
.param code = 0

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
ein hp_in 0 inp inn 1
chp hp_in hp 1n
rhp hp 0 1591.55
eamp amp 0 hp 0 {pow(10, code/20)}
rlp amp lp 1k
clp lp 0 6.366p
eoutp outp 0 lp 0 0.5
eoutn outn 0 lp 0 -0.5

.control
set num_threads=1
set appendwrite
foreach c 0 10 20 30
  alterparam code = $c
  reset
  ac dec 10 1e3 1e9
  write chain_ac.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
