* KARDIS S-parameters from 1 to 20 GHz
.include ../design/kardis.sp
.include supply.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
op
sp lin 381 1e9 20e9
let Rbase = 50
wrs2p kardis.s2p
.endc
.end
