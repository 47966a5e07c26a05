Loop gain through a series resistor: Norton injection against an ideal series source
* One linear two-pole loop, built three times side by side:
*   copy v: floating AC current iac from a to b across rs (Norton injection)
*   copy i: shunt AC current iac into b (current run, shared by both methods)
*   copy s: ideal series source (+ at b) between rs and b (Middlebrook voltage run)
*   copy c: 0 V series source and shunt current into b (Middlebrook current run)
* Loop: b -> amplifier -gm1*r1/(1+s*r1*c1)/(1+s*r2*c2)*ao -> ro -> a -> rs -> b,
* b loaded by cl and rl. Return ratio:
*   T = gm1*r1*ao/((1+s*r1*c1)*(1+s*r2*c2)) * zl/(ro+rs+zl), zl = rl || 1/(s*cl)
* DC loop gain 94.3, poles 100 kHz, 20 MHz and 56 MHz.
.param gm1=1m r1=100k c1=15.915p r2=1k c2=7.9577p ao=1 ro=2k rs=1k cl=1p rl=50k
.param iac=1m

.subckt amp2p b a
g1 n1 0 b 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
e2 n2 0 n1 0 1
r2 n2 n3 {r2}
c2 n3 0 {c2}
eo e 0 n3 0 {ao}
ro e a {ro}
.ends

* copy v: Norton voltage run
xv bv av amp2p
rsv av bv {rs}
clv bv 0 {cl}
rlv bv 0 {rl}
izv av bv dc 0 ac {iac}

* copy i: current run
xi bi ai amp2p
rsi ai bi {rs}
cli bi 0 {cl}
rli bi 0 {rl}
iii 0 bi dc 0 ac {iac}

* copy s: ideal series voltage source, + at b
xs bs as amp2p
rss as ms {rs}
vzs bs ms dc 0 ac 1
cls bs 0 {cl}
rls bs 0 {rl}

* copy c: ideal current run, 0 V source measures the current from the driver side
xc bc ac_ amp2p
rsc ac_ mc {rs}
vmc bc mc dc 0
clc bc 0 {cl}
rlc bc 0 {rl}
iic 0 bc dc 0 ac {iac}

.control
set num_threads=1
ac dec 40 1k 10g
write loop_norton.raw v(av) v(bv) v(ai) v(bi) v(ms) v(bs) i(vmc)
.endc
.end
