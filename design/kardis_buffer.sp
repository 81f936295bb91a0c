* KARDIS output buffer
.include sizes.inc
.include units_buffer.inc
.subckt kardis_buffer DRAIN RFOUT VBF VDD VSS
* gate AC-coupled and held at VDD for headroom at the trough
XCIN DRAIN FG cap_cmim w=30u l=30u
XRFG FG VDD VSS rppd w=0.5u l=20u
* follower at 10 mA
XMF VDD FG FS VSS buffer_mf
* sink, mirrored 1:100 from its replica
XMS FS SG VSS VSS buffer_ms
* Hold the sink's gate with 5.4 pF at the device, behind 2 kohm from VBF,
* because its 0.14 pF of overlap otherwise lifts VBF with the output and
* the sink then draws signal current in phase with the follower.
XRSG VBF SG VSS rppd w=0.5u l=4u
XCSG SG VSS cap_cmim w=60u l=60u
* output coupling, 5.4 pF
XCOUT FS RFOUT cap_cmim w=60u l=60u
.ends kardis_buffer
