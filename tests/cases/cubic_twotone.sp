Two-tone intercept of an ideal cubic
.include ../../benches/twotone.inc

* two tones from 50 ohm into a matched input
.param level = -30
.param vtone = {sqrt(8 * 50 * 1e-3 * pwr(10, level / 10))}
V1 source middle dc 0 sin(0 {vtone} 7.4g)
V2 middle 0 dc 0 sin(0 {vtone} 7.6g)
Rsource source in 50
Rin in 0 50

* a3 puts the intercept amplitude sqrt(4/3 a1/|a3|) at sqrt(0.1) V, which is 0 dBm in 50 ohm
.param a1 = 4
.param a3 = {-4 / 3 * a1 / 0.1}
B1 out 0 v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
Rload out 0 50

.control
set num_threads=1
run
write cubic_twotone.raw v(out) v(in)

* repeat 5 dB higher into a second plot
set appendwrite
alterparam level = -25
reset
run
write cubic_twotone.raw v(out) v(in)
.endc
.end
