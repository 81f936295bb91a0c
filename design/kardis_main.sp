* KARDIS main path
.include sizes.inc
.include units_main.inc
.subckt kardis_main GATE SRC X DRAIN VCAS VDD VSS
* M1 just above its gm3 zero at 10 mA, so the CDS path sees a compressive a3
XM1 X GATE SRC VSS main_m1
* cascode wide enough to leave M1 and the pair 100 mV over VDSAT
XM2 DRAIN VCAS X VSS main_m2
* Rd, 275 ohm, in parallel with Ld
XRD DRAIN VDD VSS rppd w=2u l=1.86u
.ends kardis_main
