* KARDIS two-tone IIP3 at -30 and -25 dBm a tone
.include ../design/kardis.sp
.include supply.inc
.include twotone_core.inc

* The feed's VDSAT is read from a copy of the VBF feed at the bench, held at
* the core's VPB and VBF, because device names inside the core change once it
* is extracted.
XFEED vfeed_d vfeed_g vdd vdd sg13_lv_pmos w={w_pb} l={l_pb} ng={ng_pb}
VFEEDG vfeed_g 0 dc 0.5
VFEEDD vfeed_d 0 dc 0.8

.control
set num_threads=1
set appendwrite

* feed headroom, VDD - VBF - VDSAT
op
let gate = v(xcore.xbias.vpb)
let bias = v(xcore.vbf)
alter vfeedg dc = $&gate
alter vfeedd dc = $&bias
op
let vdsat = abs(@n.xfeed.nsg13_lv_pmos[vdss])
let headroom = 1000 * (v(vdd) - v(vfeedd) - vdsat)
echo "feed_headroom_mv = $&headroom"

foreach level -30 -25
  alterparam pin=$level
  reset
  run
  write iip3.raw v(rfout) v(drain)
end
.endc
.end
