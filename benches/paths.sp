* KARDIS AC block bench of the main and CDS paths
.include ../design/kardis.sp
.include supply.inc
VS sig 0 dc 0 ac 1
RS sig rfin 50
RL rfout 0 50
.include core_dut.inc
.control
set num_threads=1
op

* 7.5 GHz is point 18 of this sweep
ac lin 37 6e9 9e9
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
let r_share = 1 - ac1.drain_on/drain_off
echo "r_share = $&r_share"
.endc
.end
