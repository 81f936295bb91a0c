Noise figure of a 6 dB pad at -40 C
.temp -40
.include pad_noise.inc
.end
