S-parameters of a 6 dB attenuator

* ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* matched pi attenuator
.param k = {pwr(10, 6 / 20)}
R1 in 0 {50 * (k + 1) / (k - 1)}
R2 in out {50 * (k * k - 1) / (2 * k)}
R3 out 0 {50 * (k + 1) / (k - 1)}

.sp lin 39 1g 20g

.control
set num_threads=1
run

* wrs2p stops with 'No Rbase vector given' without it
let Rbase = 50
wrs2p attenuator_sp.s2p
.endc
.end
