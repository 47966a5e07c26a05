steps: a chain of known gain at every code 0..45, as the steps bench's steps.raw
* gain 10^((code + 0.01 code)/20) at 1 mhz: code c reads 1.01 c dB. Run: ngspice -b steps.sp
.param code = 0

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
eoutp outp 0 inp inn {0.5 * pow(10, 1.01 * code / 20)}
eoutn outn 0 inp inn {-0.5 * pow(10, 1.01 * code / 20)}

.control
set num_threads=1
set appendwrite
let c = 0
while c <= 45
  alterparam code = $&c
  reset
  ac lin 1 1e6 1e6
  write steps.raw v(inp) v(inn) v(outp) v(outn)
  let c = c + 1
end
.endc
.end
