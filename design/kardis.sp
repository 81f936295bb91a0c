* KARDIS with coils
.include coil.sp
.include kardis_core.sp

.subckt kardis RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 VDD VSS
XCORE RFIN MID VG1 GATE SRC DRAIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 VDD VSS kardis_core
* L1, shunt arm of the high-pass section
XL1 MID VG1 coil l=1.4n
* Lg and Ls resonate the gate near 7.5 GHz, Ls sets the real part
XLG MID GATE coil l=0.6n
XLS SRC VSS coil l=0.2n
* Ld peaks the drain near 8.5 GHz with Rd
XLD DRAIN VDD coil l=2.05n
.ends kardis
