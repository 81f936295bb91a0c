* KARDIS CDS path
.include sizes.inc
.include units_cds.inc
.subckt kardis_cds GATE X FBO FBI TANK VG1 VBN2 VBP2 VDD VSS
* stage 1 input coupling, 0.6 pF each
XCC1 GATE N1G cap_cmim w=20u l=20u
XCC1P GATE FBI cap_cmim w=20u l=20u
* N1 gate bias from M1's replica, 26 kohm so its noise stays off GATE
XRB1 VG1 N1G VSS rppd w=0.5u l=50u
* stage 1 nMOS, 1 mA at M1's density, so stage 1 has the gm for a low-Q tank
XN1 S1 N1G VSS VSS cds_n1
* stage 1 pMOS, gate held by Rf
XP1 S1 FBI VDD VDD cds_p1
* Rf, 26 kohm, puts the loop's dominant pole near 10 MHz with Cc1p
XRF S1 FBO VSS rppd w=0.5u l=50u
* divider, 74 kohm, holds S1 1.35 times above P1's gate for N1's headroom
XRDV FBO VSS VSS rppd w=0.5u l=142u
* stage 1 load, AC-coupled so the bias is untouched. The tank coil off the
* core resonates the stage-1 capacitance near 7 GHz, so the stage lags as much
* as M1's vgs. The 1 kohm rppd holds the tank's Q near 2, because the two IM3
* products part by three times the tank's phase turn across the tones.
XCL S1 TANK cap_cmim w=45u l=45u
XRL TANK VSS VSS rppd w=2u l=8u
* pair coupling, 0.34 pF each
XCC2N S1 N2G cap_cmim w=15u l=15u
XCC2P S1 P2G cap_cmim w=15u l=15u
* pair gate bias, decoupled on the mirror side
XRBN2 VBN2 N2G VSS rppd w=0.5u l=50u
XRBP2 VBP2 P2G VSS rppd w=0.5u l=50u
* pair deep in strong inversion, about 0.3 and 0.47 mA in eight fingers each,
* where abs(gm3)/gm is near its largest and on the same side of the zero as M1
XMN2 X N2G VSS VSS cds_mn2
XMP2 X P2G VDD VDD cds_mp2
.ends kardis_cds
