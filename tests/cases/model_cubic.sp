* Behavioural model with a known cubic, two tones at -30 and -25 dBm a tone
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
.tran 0.5p 8n 0 0.5p
.param pin=-30
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 s1 0 dc 0 sin(0 {vtone} 7.4e9)
VS2 src s1 dc 0 sin(0 {vtone} 7.6e9)
RS src in 50
RL out 0 50
* main branch alone, a1 = 0.04 A/V and a3 = -0.4 A/V3 at GATE, gin of 2 and rt of 100 ohm
NLNA in out known
.model known kardis gin=2 a1m=0.04 a3m=-0.4 rt=100
.control
set num_threads=1
set appendwrite
foreach level -30 -25
  alterparam pin=$level
  reset
  run
  write model_cubic.raw v(out) v(in)
end
.endc
.end
