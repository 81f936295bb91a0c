* KARDIS two-tone drive from a 50 ohm source into rfin, tones at 7.4 and 7.6 GHz,
* and the 50 ohm load at rfout. The generator's nodes keep clear of the core's
* net names (src is M1's source), since some decks instance the core directly.
.include twotone.inc
.param pin=-30
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 gen_mid 0 dc 0 sin(0 {vtone} 7.4e9)
VS2 gen gen_mid dc 0 sin(0 {vtone} 7.6e9)
RS gen rfin 50
RL rfout 0 50
