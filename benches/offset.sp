offset: output offset after cancellation at codes 30 and 45, one mismatch sample (rows offset, offset45)
.param code = 30
.param thermo = 0
.param vid_dc = 5m
.param acmag = 0
.param vamp = 0
.param fin = 1e6
.param vcm_shift = 0
.param vkick = 0

vdd vdd 0 {vdd}
ibias_src 0 ibias dc 20u
.include ../cells/pga.spice
.include lib/fixture.inc
* the kick
* vint starts 0.3 v off vref on the side of each polarity, so that a wrong-signed loop runs away
* instead of resting on its balanced point; 40 us is 20 loop time constants at the slowest corner.
* Nothing but the settling moves, so the step is let grow to 250 ns (the offsets read the same
* to 1 nv as with 50 ns at tt, in a seventh of the time).
.ic v(xdut.xdcoc.vint) = {7/15*vdd + vkick}

.control
set appendwrite
foreach c 30 45
  alterparam code = $c
  alterparam vid_dc = 0.005
  alterparam vkick = 0.3
  reset
  tran 50n 40u 0 250n
  write offset.raw v(outp) v(outn) v(xdut.xdcoc.vint) v(xdut.vref)
  alterparam vid_dc = -0.005
  alterparam vkick = -0.3
  reset
  tran 50n 40u 0 250n
  write offset.raw v(outp) v(outn) v(xdut.xdcoc.vint) v(xdut.vref)
end
.endc
.end
