* KARDIS output buffer
.include sizes.inc
.include units_buffer.inc
.subckt kardis_buffer DRAIN RFOUT FS VBF VDD VSS
* gate AC-coupled, biased from the follower's replica
XCIN DRAIN FG cap_cmim w=30u l=30u
XRFG FG VBF VSS rppd w=0.5u l=20u
* follower, 70 units mirrored from a one-unit replica at iref
XMF VDD FG FS VSS buffer_mf
* The source returns to VSS through the off-core coil Lo on FS, so no sink
* device and no VDSAT stand under the follower.
* output coupling, 5.4 pF
XCOUT FS RFOUT cap_cmim w=60u l=60u
.ends kardis_buffer
