* KARDIS output buffer
.include sizes.inc
.subckt kardis_buffer DRAIN RFOUT VBF VDD VSS
* gate AC-coupled and held at VDD for headroom at the trough
XCIN DRAIN FG cap_cmim w=30u l=30u
XRFG FG VDD VSS rppd w=0.5u l=20u
* follower at 10 mA
XMF VDD FG FS VSS sg13_lv_nmos w={w_mf} l={l_mf} ng={ng_mf}
* sink, mirrored 1:100 from its replica
XMS FS VBF VSS VSS sg13_lv_nmos w={w_ms} l={l_ms} ng={ng_ms}
* output coupling, 5.4 pF
XCOUT FS RFOUT cap_cmim w=60u l=60u
.ends kardis_buffer
