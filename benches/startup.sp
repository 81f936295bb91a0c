* KARDIS start-up, supply and bench current ramped together, no RF
.param tramp=100n
VDD vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd ibias pwl(0 0 {tramp} {iref})

* trim pins follow the supply
BT2 t2s 0 v={v(vdd)*floor(trim/4)}
BT1 t1s 0 v={v(vdd)*(floor(trim/2)-2*floor(trim/4))}
BT0 t0s 0 v={v(vdd)*(trim-2*floor(trim/2))}
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

.include ../design/kardis.sp
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
tran 1n 5u 0 2n uic
write startup.raw i(vdd)
.endc
.end
