* KARDIS AC block bench of the main and CDS paths
.include ../design/kardis.sp
.include supply.inc
VS sig 0 dc 0 ac 1
RS sig rfin 50
RL rfout 0 50
.include core_dut.inc

* The VDSATs of the VBF feed, of one M1 unit and of one pair unit are read from
* copies at the bench, held at the core's bias, because device names inside
* the core change once it is extracted. A transient with these copies in it
* ran ten times slower, so they live in this bench and not in the two-tones.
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
op

* copies to the core's bias, M1's source held at 0
let feed_gate = v(xcore.xbias.vpb)
let feed_drain = v(xcore.vbf)
let m1_vgs = v(gate) - v(src)
let m1_vds = v(xcore.x) - v(src)
let mn_vgs = v(xcore.xcds.n2g)
let mn_vds = v(xcore.x)
alter vfeedg dc = $&feed_gate
alter vfeedd dc = $&feed_drain
alter vm1g dc = $&m1_vgs
alter vm1d dc = $&m1_vds
alter vmng dc = $&mn_vgs
alter vmnd dc = $&mn_vds
op

* feed headroom, VDD - VBF - VDSAT, and the DC margins over VDSAT
let feed_headroom = 1000 * (v(vdd) - v(vfeed_d) - abs(@n.xfeed.nsg13_lv_pmos[vdss]))
let m1_margin = 1000 * (v(vm1_d) - @n.xum1.nsg13_lv_nmos[vdss])
let mn2_margin = 1000 * (v(vmn_d) - @n.xumn.nsg13_lv_nmos[vdss])
echo "feed_headroom_mv = $&feed_headroom"
echo "m1_dc_margin_mv = $&m1_margin"
echo "mn2_dc_margin_mv = $&mn2_margin"

* 7.5 GHz is point 18 of this sweep
ac lin 37 6e9 9e9
set band_plot = $curplot
let a1 = v(xcore.xcds.s1)/v(gate)
let vgs1 = (v(gate)-v(src))/v(gate)
let abs_a1 = abs(a1[18])
let lag_main_deg = -ph(vgs1[18])*180/pi
let lag_cds_deg = 180 - ph(a1[18])*180/pi
let lag_diff_deg = lag_cds_deg - lag_main_deg
let pair_gate_ratio = abs(v(xcore.xcds.n2g)[18]/v(xcore.xcds.s1)[18])
let drain_on = abs(v(drain)[18])
echo "abs_a1 = $&abs_a1"
echo "lag_main_deg = $&lag_main_deg"
echo "lag_cds_deg = $&lag_cds_deg"
echo "lag_diff_deg = $&lag_diff_deg"
echo "pair_gate_ratio = $&pair_gate_ratio"

* group delays at 7.5 GHz, from the phase turn between points 17 and 19
let span = 2*pi*(frequency[19] - frequency[17])
let stage1_delay = -1e12*ph(a1[19]/a1[17])/span
let vgs_delay = -1e12*ph(vgs1[19]/vgs1[17])/span
let stage1_delay_ps = real(stage1_delay)
let vgs_delay_ps = real(vgs_delay)
let delay_diff_ps = stage1_delay_ps - vgs_delay_ps
echo "stage1_delay_ps = $&stage1_delay_ps"
echo "vgs_delay_ps = $&vgs_delay_ps"
echo "delay_diff_ps = $&delay_diff_ps"

* stage-1 gain peak, where the tank resonates the stage-1 capacitance
ac dec 100 1e9 1e11
let a1_mag = abs(v(xcore.xcds.s1)/v(gate))
meas ac tank_peak max_at a1_mag from=1e9 to=1e11
let tank_peak_ghz = tank_peak/1e9
echo "tank_peak_ghz = $&tank_peak_ghz"

* share of a1 removed, from the drain with the pair cut off at code 0
alter vt2 dc 0
alter vt1 dc 0
alter vt0 dc 0
op
ac lin 37 6e9 9e9
let drain_off = abs(v(drain)[18])
let r_share = 1 - {$band_plot}.drain_on/drain_off
echo "r_share = $&r_share"
.endc
.end
