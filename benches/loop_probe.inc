* Loop probe, double injection between FBO and FBI
* voltage in series from FBO to FBI, current into the junction
VPRB inj fbo dc 0 ac 1
VSNS inj fbi dc 0
IPRB 0 inj dc 0 ac 0
.control
set num_threads=1
op
ac dec 40 1e3 1e11
let tv = -v(fbo)/v(inj)
alter vprb ac = 0
alter iprb ac = 1
ac dec 40 1e3 1e11
let ti = i(vprb)/i(vsns)
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(loopgain)
let phase = cph(loopgain)*180/pi
let dc_gain = mag[0]
echo "dc_loop_gain = $&dc_gain"

* no crossing leaves the margin unmeasured, and the run fails
meas ac crossover when mag=1 fall=1
meas ac phase_at_crossover find phase at=crossover
let pm = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&pm"
.endc
