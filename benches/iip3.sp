* KARDIS two-tone IIP3 at -30 and -25 dBm a tone
.include ../design/kardis.sp
.include supply.inc
.include twotone_core.inc

* The buffer's own IM3 is read from a copy of the buffer and its bias, driven
* by two clean tones at DRAIN's levels, which the -30 dBm run measures and
* raises by 5 dB for the -25 dBm run. A voltage drive leaves out the IM3 that
* the follower's gate current makes in DRAIN's impedance, which the whole
* circuit counts with the core at DRAIN.
.param drive1=0 drive2=0
IREFB vdd ibiasb {iref}
XBIASB ibiasb vg1b vcasb vbn1b vbn2b vbp2b vbfb trim2 trim1 trim0 vdd 0 kardis_bias
VDB1 drainm vdd dc 0 sin(0 {drive1} 7.4e9)
VDB2 drainb drainm dc 0 sin(0 {drive2} 7.6e9)
XBUFB drainb rfoutb vbfb vdd 0 kardis_buffer
RLB rfoutb 0 50

* The sink's VDSAT is read from a full-size replica at the bench, gated from
* the copy's VBF and held at the follower's source voltage, because device
* names inside the core change once it is extracted.
XRSS vdsr vbfb 0 0 sg13_lv_nmos w={w_ms} l={l_ms} ng={ng_ms}
VRSD vdsr 0 dc 0.5

.control
set num_threads=1
set appendwrite

* sink VDSAT at the follower's source level
op
let source = v(xcore.xbuf.fs)
alter vrsd dc = $&source
op
let vdsat = @n.xrss.nsg13_lv_nmos[vdss]
echo "sink_vdsat_v = $&vdsat"

alterparam pin=-30
reset
run
* the follower's source is written under a name of its own, since signoff
* renames the net inside the extracted core
let follower_source = v(xcore.xbuf.fs)
write iip3.raw v(rfout) v(drain) follower_source

* DRAIN's tone levels over the window, by DFT on an even grid
linearize v(drain)
let inside = (time ge 3e-9) * (time lt 8e-9)
let ac = inside * (v(drain) - mean(v(drain)))
let c1 = mean(ac * cos(2 * pi * 7.4e9 * time))
let s1 = mean(ac * sin(2 * pi * 7.4e9 * time))
let c2 = mean(ac * cos(2 * pi * 7.6e9 * time))
let s2 = mean(ac * sin(2 * pi * 7.6e9 * time))
let scale = 2 / mean(inside) * 10^(5/20)
let level1 = scale * sqrt(c1 * c1 + s1 * s1)
let level2 = scale * sqrt(c2 * c2 + s2 * s2)
echo "drive1_v = $&level1"
echo "drive2_v = $&level2"

alterparam pin=-25
alterparam drive1 = $&level1
alterparam drive2 = $&level2
reset
run
let follower_source = v(xcore.xbuf.fs)
write iip3.raw v(rfout) v(drain) follower_source v(drainb) v(rfoutb)
.endc
.end
