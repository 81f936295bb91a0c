* KARDIS noise figure from 6 to 9 GHz
.include ../design/kardis.sp
.include supply.inc
* source resistor held at 290 K, load kept noiseless
VS src 0 dc 0 ac 1
RS src rfin 50 temp=16.85
RL rfout 0 50 noisy=0
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
.control
set num_threads=1
op
noise v(rfout) VS lin 31 6e9 9e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"
let nf_mid = nf[15]
echo "nf_mid_db = $&nf_mid"
* keep the curve for the datasheet
write noise.raw nf
.endc
.end
