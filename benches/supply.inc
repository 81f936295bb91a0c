* KARDIS bench supply, bench current and trim pins
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* static trim code through 1 kohm per pin
VT2 t2s 0 {vdd*floor(trim/4)}
VT1 t1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
VT0 t0s 0 {vdd*(trim-2*floor(trim/2))}
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k
