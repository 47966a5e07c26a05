response: a chain of known response at codes 0, 15, 30, 45, as the response bench's response.raw
* gain 10^(code/20) through a second-order low-pass at 50 MHz whose q is 1 at code 0 and 0.5
* at codes 15, 30 and 45: code 0 peaks 1.25 dB near 35 MHz, the others not. Run: ngspice -b response.sp
.param code = 0
.param q = {code < 1 ? 1 : 0.5}

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
ein amp_in 0 inp inn {pow(10, code/20)}
* series rlc: l c set f0 = 50 mhz, r sets q = 2 pi f0 l / r
rs amp_in n1 {1u*2*3.14159265*50e6/q}
ls n1 n2 1u
cs n2 0 {1/(1u*pow(2*3.14159265*50e6, 2))}
eoutp outp 0 n2 0 0.5
eoutn outn 0 n2 0 -0.5

.control
set num_threads=1
set appendwrite
foreach c 0 15 30 45
  alterparam code = $c
  reset
  ac dec 40 1e5 5e8
  write response.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
