* KARDIS two-tone IIP3 at -30 and -25 dBm a tone
.include ../design/kardis.sp
.include supply.inc
.include twotone_core.inc

* The feed's VDSAT is read from a copy of the VBF feed at the bench, held at
* the core's VPB and VBF, because device names inside the core change once it
* is extracted. The same holds for one unit of M1 and of the pair's nMOS.
* The copies sit cut off until the operating points set them, and each reset
* cuts them off again, because biased copies slowed the ss_cold transient
* tenfold.
XFEED vfeed_d vfeed_g vdd vdd sg13_lv_pmos w={w_pb} l={l_pb} ng={ng_pb}
VFEEDG vfeed_g 0 dc {vdd}
VFEEDD vfeed_d 0 dc {vdd}
XUM1 vm1_d vm1_g 0 0 sg13_lv_nmos w={w_m1/ng_m1} l={l_m1} ng=1
VM1G vm1_g 0 dc 0
VM1D vm1_d 0 dc 0
XUMN vmn_d vmn_g 0 0 sg13_lv_nmos w={w_mn2/ng_mn2} l={l_mn2} ng=1
VMNG vmn_g 0 dc 0
VMND vmn_d 0 dc 0

.control
set num_threads=1
set appendwrite

* feed headroom, VDD - VBF - VDSAT, and the follower's current through Lo's resistance
op
let follower_ma = 1000 * v(xlo.mid) / @r.xlo.rcoil[resistance]
echo "follower_ma = $&follower_ma"
let gate = v(xcore.xbias.vpb)
let bias = v(xcore.vbf)
alter vfeedg dc = $&gate
alter vfeedd dc = $&bias
op
let vdsat = abs(@n.xfeed.nsg13_lv_pmos[vdss])
let headroom = 1000 * (v(vdd) - v(vfeed_d) - vdsat)
echo "feed_headroom_mv = $&headroom"

* VDSAT of M1 and of the pair's nMOS at their DC bias, M1's source held at 0
let m1_vgs = v(gate) - v(src)
let m1_vds = v(xcore.x) - v(src)
let mn_vgs = v(xcore.xcds.n2g)
let mn_vds = v(xcore.x)
alter vm1g dc = $&m1_vgs
alter vm1d dc = $&m1_vds
alter vmng dc = $&mn_vgs
alter vmnd dc = $&mn_vds
op
let m1_vdsat = @n.xum1.nsg13_lv_nmos[vdss]
let mn_vdsat = @n.xumn.nsg13_lv_nmos[vdss]
echo "m1_vdsat_v = $&m1_vdsat"
echo "mn2_vdsat_v = $&mn_vdsat"

foreach level -30 -25
  alterparam pin=$level
  reset
  run
  let m1_vds = v(xcore.x) - v(src)
  let mn2_vds = 1 * v(xcore.x)
  write iip3.raw v(rfout) v(drain) m1_vds mn2_vds
end
.endc
.end
