* KARDIS two-tone IIP3 at -30 and -25 dBm a tone
.include ../design/kardis.sp
.include supply.inc
.include twotone_dut.inc
.control
set num_threads=1
set appendwrite
op
let vdsat = @n.xdut.xcore.xbuf.xms.nsg13_lv_nmos[vdss]
echo "sink_vdsat_v = $&vdsat"
alterparam pin=-30
reset
run
write iip3.raw v(rfout) v(xdut.xcore.xbuf.fs)
alterparam pin=-25
reset
run
write iip3.raw v(rfout) v(xdut.xcore.xbuf.fs)
.endc
.end
