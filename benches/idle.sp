* KARDIS core idle supply current, with its coils, at the bench current
.include ../design/kardis.sp
.include supply.inc
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
tran 1n 300n
meas tran idd avg i(vdd) from=200n to=300n
let idle = -idd*1000
echo "idd_ma = $&idle"
.endc
.end
