* KARDIS IM3 products split into the main path's, the CDS path's and the buffer's terms
.include ../design/kardis.sp
.include supply.inc
.include twotone.inc
.param pin=-25 ftone1=7.4e9 ftone2=7.6e9
.param vtone={2*sqrt(2*50*1e-3*pow(10,pin/10))}
VS1 gen_mid 0 dc 0 sin(0 {vtone} {ftone1})
VS2 gen gen_mid dc 0 sin(0 {vtone} {ftone2})
RS gen rfin 50
RL rfout 0 50
.include core_dut.inc
.control
set num_threads=1
set appendwrite

* three levels at 7.5 GHz, at the corner's code and at code 0
foreach code 1 0
  foreach level -35 -30 -25
    alterparam pin=$level
    reset
    if $code = 0
      alter vt2 dc 0
      alter vt1 dc 0
      alter vt0 dc 0
    end
    run
    write split.raw v(rfout) v(drain)
  end
end

* one level at the band's edges, tones 0.2 GHz apart
foreach centre 6.3e9 8.9e9
  let low = $centre - 0.1e9
  let high = $centre + 0.1e9
  alterparam ftone1 = $&low
  alterparam ftone2 = $&high
  foreach code 1 0
    alterparam pin=-25
    reset
    if $code = 0
      alter vt2 dc 0
      alter vt1 dc 0
      alter vt0 dc 0
    end
    run
    write split.raw v(rfout) v(drain)
  end
end
.endc
.end
