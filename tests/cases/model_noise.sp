* Behavioural model with a noise figure of 5 dB, source at 290 K
.temp 27
VS src 0 dc 0 ac 1
* ngspice takes the resistor's temp as an offset, so dtemp sets the source's 290 K
RS src in 50 dtemp=-10.15
* a high load keeps its own noise out of the figure
RL out 0 1e6
NLNA in out noisy
.model noisy kardis gin=2 a1m=0.04 rt=100 nf=5
.control
set num_threads=1
op
noise v(out) VS lin 3 7e9 8e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_mid = nf[1]
echo "nf_db = $&nf_mid"
.endc
.end
