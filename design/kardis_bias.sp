* KARDIS bias network
.include sizes.inc
.include units_bias.inc
.subckt kardis_bias IBIAS VG1 VCAS VBN1 VBN2 VBP2 VBF TRIM2 TRIM1 TRIM0 VDD VSS
* reference diode for iref, long channel for mirror accuracy
XMB0 IBIAS IBIAS VSS VSS bias_mb0

* pMOS reference, 1:1 from iref
XMBP VPB IBIAS VSS VSS bias_mbp
XMPB VPB VPB VDD VDD bias_mpb

* VG1 from a one-finger replica of M1 at iref
XMPG VG1 VPB VDD VDD bias_mpg
XMRG VG1 VG1 VSS VSS bias_mrg

* VCAS held at VDD through 10 kohm, so X sits one VGS below it
XRC VCAS VDD VSS rppd w=0.5u l=20u

* VBN1 from a one-finger replica of N1 at iref
XMPN VBN1 VPB VDD VDD bias_mpn
XMRN VBN1 VBN1 VSS VSS bias_mrn

* VBF from a one-finger replica of the follower at iref. Its source rppd is
* 75 times Lo's 9.4 ohm with the strap, so VBF carries the coil's IR drop.
XMPF VBF VPB VDD VDD bias_mpf
XMRF VBF VBF VRF VSS bias_mrf
XRRF VRF VSS VSS rppd w=1u l=2.5u

* trim legs, copies of the reference for 43.75, 87.5 and 250 uA
XMT0 T0D IBIAS VSS VSS bias_mt0
XMS0 VBP2 TRIM0 T0D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMT1 T1D IBIAS VSS VSS bias_mt1
XMS1 VBP2 TRIM1 T1D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMT2 T2D IBIAS VSS VSS bias_mt2
XMS2 VBP2 TRIM2 T2D VSS sg13_lv_nmos w=8u l=0.13u ng=4

* VBP2 from a full-size replica of MP2, pulled to VDD through 51 kohm at code 0
XMRP2 VBP2 VBP2 VDD VDD bias_mrp2
XRUP VBP2 VDD VSS rppd w=0.5u l=100u

* VBN2 from a full-size replica of MN2, fed 1:1 from VBP2, pulled to VSS at code 0
XMPM VBN2 VBP2 VDD VDD bias_mpm
XMRN2 VBN2 VBN2 VSS VSS bias_mrn2
XRDN VBN2 VSS VSS rppd w=0.5u l=100u

* decoupling, 0.6 pF each
XCVC VCAS VSS cap_cmim w=20u l=20u
XCN1 VBN1 VSS cap_cmim w=20u l=20u
XCN2 VBN2 VSS cap_cmim w=20u l=20u
XCP2 VBP2 VDD cap_cmim w=20u l=20u
XCF VBF VSS cap_cmim w=20u l=20u
.ends kardis_bias
