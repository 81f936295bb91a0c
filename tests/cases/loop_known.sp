Loop probe on a two-pole loop of known gain
.param gain1=10m
* inverting stage, pole at 15.9 MHz
G1 a 0 fbi 0 {gain1}
RA a 0 1k
CA a 0 10p
* non-inverting stage, pole at 159 MHz
G2 0 o a 0 1m
RB o 0 1k
CB o 0 1p
* return path through Rf to a small gate capacitance
RF o fbo 10k
CIN fbi 0 10f
.include ../../benches/loop_probe.inc
.end
