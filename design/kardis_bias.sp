* KARDIS bias network
.include sizes.inc
.include units_bias.inc
.subckt kardis_bias IBIAS VG1 VCAS VBN2 VBP2 VBF TRIM2 TRIM1 TRIM0 VDD VSS
* reference diode for iref, long channel for mirror accuracy
XMB0 IBIAS IBIAS VSS VSS bias_mb0

* pMOS reference at a quarter of iref, so the bias network stays under 0.5 mA
XMBP VPB IBIAS VSS VSS bias_mbp
XMPB VPB VPB VDD VDD bias_mpb

* VG1 from a one-finger replica of M1 at iref. N1 takes its gate bias from
* VG1 as well, since it runs at M1's density.
XMPG VG1 VPB VDD VDD bias_mpg
XMRG VG1 VG1 VSS VSS bias_mrg

* VCAS held at VDD through 10 kohm, so X sits one VGS below it
XRC VCAS VDD VSS rppd w=0.5u l=20u

* VBF from a one-unit replica of the follower at iref. Its source rppd of
* 0.57 kohm is 60 times Lo's 9.4 ohm, so VBF carries the coil's IR drop. The
* follower's units run 25 % over the replica's, since their VDS is 0.4 V higher.
XMPF VBF VPB VDD VDD bias_mpf
XMRF VBF VBF VRF VSS bias_mrf
XRRF VRF VSS VSS rppd w=1u l=1.97u

* trim legs, copies of the reference for 12.5, 25 and 75 uA
XMT0 T0D IBIAS VSS VSS bias_mt0
XMS0 VBP2 TRIM0 T0D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMT1 T1D IBIAS VSS VSS bias_mt1
XMS1 VBP2 TRIM1 T1D VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMT2 T2D IBIAS VSS VSS bias_mt2
XMS2 VBP2 TRIM2 T2D VSS sg13_lv_nmos w=8u l=0.13u ng=4

* VBP2 from a replica of one of MP2's eight fingers, pulled to VDD at code 0
* through 204 kohm in four segments, so the pull takes about 5 % of the
* replica's current
XMRP2 VBP2 VBP2 VDD VDD bias_mrp2
XRUP1 VBP2 RUP1 VSS rppd w=0.5u l=100u
XRUP2 RUP1 RUP2 VSS rppd w=0.5u l=100u
XRUP3 RUP2 RUP3 VSS rppd w=0.5u l=100u
XRUP4 RUP3 VDD VSS rppd w=0.5u l=100u

* VBN2 from a replica of one of MN2's eight fingers, fed 1:1 from VBP2,
* pulled to VSS at code 0 in the same way
XMPM VBN2 VBP2 VDD VDD bias_mpm
XMRN2 VBN2 VBN2 VSS VSS bias_mrn2
XRDN1 VBN2 RDN1 VSS rppd w=0.5u l=100u
XRDN2 RDN1 RDN2 VSS rppd w=0.5u l=100u
XRDN3 RDN2 RDN3 VSS rppd w=0.5u l=100u
XRDN4 RDN3 VSS VSS rppd w=0.5u l=100u

* decoupling, 0.6 pF each
XCVC VCAS VSS cap_cmim w=20u l=20u
XCN2 VBN2 VSS cap_cmim w=20u l=20u
XCP2 VBP2 VDD cap_cmim w=20u l=20u
XCF VBF VSS cap_cmim w=20u l=20u
.ends kardis_bias
