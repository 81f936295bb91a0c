* KARDIS two-tone drive from a 50 ohm source, tones at 7.4 and 7.6 GHz
.include twotone.inc
.param pin=-30
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 s1 0 dc 0 sin(0 {vtone} 7.4e9)
VS2 src s1 dc 0 sin(0 {vtone} 7.6e9)
RS src rfin 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
