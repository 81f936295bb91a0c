* KARDIS two-tone IIP3 at three points of the band, the CDS path at the corner's code and at code 0
.include ../design/kardis.sp
.include supply.inc
.include twotone.inc
.param pin=-30 ftone1=6.2e9 ftone2=6.4e9
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 gen_mid 0 dc 0 sin(0 {vtone} {ftone1})
VS2 gen gen_mid dc 0 sin(0 {vtone} {ftone2})
RS gen rfin 50
RL rfout 0 50
.include core_dut.inc
.control
set num_threads=1
set appendwrite

* tones 0.2 GHz apart, so tones and products sit on bins of the 5 ns window
foreach centre 6.3e9 7.5e9 8.9e9
  let low = $centre - 0.1e9
  let high = $centre + 0.1e9
  alterparam ftone1 = $&low
  alterparam ftone2 = $&high
  foreach level -30 -25
    alterparam pin=$level
    reset
    run
    write band.raw v(rfout) v(drain)
  end

  * code 0 cuts off the pair, after each reset
  foreach level -30 -25
    alterparam pin=$level
    reset
    alter vt2 dc 0
    alter vt1 dc 0
    alter vt0 dc 0
    run
    write band.raw v(rfout) v(drain)
  end
end
.endc
.end
