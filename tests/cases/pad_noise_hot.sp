Noise figure of a 6 dB pad at 85 C
.temp 85
.include pad_noise.inc
.end
