* KARDIS core
.include kardis_match.sp
.include kardis_main.sp
.include kardis_cds.sp
.include kardis_bias.sp
.include kardis_buffer.sp

.subckt kardis_core RFIN MID VG1 GATE SRC DRAIN RFOUT FS IBIAS TRIM2 TRIM1 TRIM0 FBO FBI TANK VDD VSS
XMATCH RFIN MID VG1 VSS kardis_match
XMAIN GATE SRC X DRAIN VCAS VDD VSS kardis_main
XCDS GATE X FBO FBI TANK VG1 VBN2 VBP2 VDD VSS kardis_cds
XBIAS IBIAS VG1 VCAS VBN2 VBP2 VBF TRIM2 TRIM1 TRIM0 VDD VSS kardis_bias
XBUF DRAIN RFOUT FS VBF VDD VSS kardis_buffer
.ends kardis_core
