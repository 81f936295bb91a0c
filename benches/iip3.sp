* KARDIS two-tone IIP3 at -30 and -25 dBm a tone
.include ../design/kardis.sp
.include supply.inc
.include twotone_core.inc

.control
set num_threads=1
set appendwrite

* the follower's current through Lo's resistance
op
let follower_ma = 1000 * v(xlo.mid) / @r.xlo.rcoil[resistance]
echo "follower_ma = $&follower_ma"

* DC VDS of M1 and of the pair's nMOS, for their swing at -25 dBm
let m1_dc_vds = v(xcore.x) - v(src)
let mn2_dc_vds = v(xcore.x)
echo "m1_dc_vds_v = $&m1_dc_vds"
echo "mn2_dc_vds_v = $&mn2_dc_vds"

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
