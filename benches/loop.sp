* KARDIS stage-1 bias loop gain, double injection at the Rf end
.include ../design/kardis.sp
.include supply.inc
.include open_core.inc
.include loop_probe.inc
.end
