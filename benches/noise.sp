* KARDIS noise figure from 6 to 9 GHz
.include ../design/kardis.sp
.include supply.inc
* noiseless source and load
VS src 0 dc 0 ac 1
RS src rfin 50 noisy=0
RL rfout 0 50 noisy=0
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
op
noise v(rfout) VS lin 31 6e9 9e9
.include noise_figure.inc
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"
let nf_mid = nf[15]
echo "nf_mid_db = $&nf_mid"
* keep the curve for the datasheet
write noise.raw nf
.endc
.end
