* KARDIS main path
.include sizes.inc
.include units_main.inc
.subckt kardis_main GATE SRC X DRAIN VCAS VDD VSS
* M1 just above its gm3 zero at 10 mA, so the CDS path sees a compressive a3
XM1 X GATE SRC VSS main_m1
* cascode at 10 mA and gm/ID 9.5, so its low VGS lifts X and leaves M1
* and the pair 100 mV over VDSAT at the two-tone peak at ss_cold
XM2 DRAIN VCAS X VSS main_m2
* Rd, 449 ohm, in parallel with Ld
XRD DRAIN VDD VSS rppd w=2u l=3.2u
.ends kardis_main
