* KARDIS IIP3 with the CDS path at the corner's code and biased off
.include ../design/kardis.sp
.include supply.inc
.include twotone_core.inc
.control
set num_threads=1
set appendwrite
foreach level -30 -25
  alterparam pin=$level
  reset
  run
  write cds.raw v(rfout) v(drain)
end

* code 0 cuts off the pair, after each reset
foreach level -30 -25
  alterparam pin=$level
  reset
  alter vt2 dc 0
  alter vt1 dc 0
  alter vt0 dc 0
  run
  write cds.raw v(rfout) v(drain)
end
.endc
.end
