* KARDIS two-tone drive from a 50 ohm source, tones at 7.4 and 7.6 GHz, into the
* core and coils instanced in the deck, so that signoff renames the core's inner
* nets once it is extracted. The generator's nodes keep clear of the core's.
.include twotone.inc
.param pin=-30
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 gen_mid 0 dc 0 sin(0 {vtone} 7.4e9)
VS2 gen gen_mid dc 0 sin(0 {vtone} 7.6e9)
RS gen rfin 50
RL rfout 0 50
.include core_dut.inc
