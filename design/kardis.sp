* KARDIS with coils
.include coil.sp
.include kardis_core.sp
.include straps.inc

* L1 is the shunt arm of the high-pass section. Lg and Ls resonate the gate
* capacitance with a low Q, so M1's gate swing falls by only 5 dB from 6 to
* 9 GHz, and Ls sets the real part. Ld and Rd load the drain and peak it near
* 9 GHz, which holds S21 within 2.7 dB across the band. Lt is the stage-1
* tank and Lo the follower's return.
.param l_l1=1.15n l_lg=0.33n l_ls=0.245n l_ld=0.96n l_lt=4.5n l_lo=2n

.subckt kardis RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 VDD VSS
* FBO and FBI close the stage-1 bias loop outside the core, so the loop bench
* can open it on the drawn core
XCORE RFIN MID VG1 GATE SRC DRAIN RFOUT FS IBIAS TRIM2 TRIM1 TRIM0 FB FB TANK VDD VSS kardis_core
XL1 MID VG1 coil l={l_l1}
* the core's straps in series with Lg, Ls, Ld and Lt, from make layout
XLG MID GATE_COIL coil l={l_lg}
XSG GATE_COIL GATE strap l={l_strap_gate} r={r_strap_gate}
XSS SRC SRC_COIL strap l={l_strap_src} r={r_strap_src}
XLS SRC_COIL VSS coil l={l_ls}
XSD DRAIN DRAIN_COIL strap l={l_strap_drain} r={r_strap_drain}
XLD DRAIN_COIL VDD coil l={l_ld}
XST TANK TANK_COIL strap l={l_strap_tank} r={r_strap_tank}
XLT TANK_COIL VSS coil l={l_lt}
* Lo returns the follower's source and carries its DC current
XSF FS FS_COIL strap l={l_strap_fs} r={r_strap_fs}
XLO FS_COIL VSS coil l={l_lo}
.ends kardis
