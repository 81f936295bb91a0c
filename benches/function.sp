* KARDIS function, -30 dBm at 7.5 GHz through the whole circuit
.include ../design/kardis.sp
.include supply.inc
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
* the tone is on from the operating point, and the 4 ns window holds 30 periods
.param vtone={2*sqrt(2*50*1e-3*pow(10,-30/10))}
VS src 0 dc 0 sin(0 {vtone} 7.5e9)
RS src rfin 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
tran 0.5p 6n 0 0.5p
write function.raw v(rfout)
.endc
.end
