Two-tone floor of a 6 dB attenuator
.include ../../benches/twotone.inc

* two tones of -25 dBm available each from 50 ohm
.param vtone = {sqrt(8 * 50 * 1e-3 * pwr(10, -25 / 10))}
V1 source middle dc 0 sin(0 {vtone} 7.4g)
V2 middle 0 dc 0 sin(0 {vtone} 7.6g)
Rsource source in 50

* matched pi attenuator and load
.param k = {pwr(10, 6 / 20)}
R1 in 0 {50 * (k + 1) / (k - 1)}
R2 in out {50 * (k * k - 1) / (2 * k)}
R3 out 0 {50 * (k + 1) / (k - 1)}
Rload out 0 50

.control
set num_threads=1
run
write attenuator_twotone.raw v(out) v(in)
.endc
.end
