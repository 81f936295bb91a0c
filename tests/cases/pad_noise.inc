* Noise of a matched 6 dB pad with a noiseless source and load
VS src 0 dc 0 ac 1
RS src in 50 noisy=0

* matched pi pad
.param k = {pwr(10, 6 / 20)}
R1 in 0 {50 * (k + 1) / (k - 1)}
R2 in out {50 * (k * k - 1) / (2 * k)}
R3 out 0 {50 * (k + 1) / (k - 1)}
RL out 0 50 noisy=0

.control
set num_threads=1
op
noise v(out) VS lin 4 6e9 9e9
.include ../../benches/noise_figure.inc
print nf
write pad_noise.raw nf
.endc
