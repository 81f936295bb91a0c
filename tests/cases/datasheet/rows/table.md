| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest value from 6 to 9 GHz | at least 9 | 9.1531 | dB | ss_hot | 9.1531 | 10.529 | met |
| S11, highest value from 6 to 9 GHz, stretch goal | at most -10 | -9.3256 | dB | ss_hot | -10.618 | -9.3256 | missed (stretch) |
| Rollett \|delta\|, highest value from 1 to 20 GHz | at most 1 | 0.7274 |  | ff_cold | 0.6472 | 0.7274 | met |
| IIP3 from the model under mismatch; mean minus 3 sigma | at least -7 | -2.7658 | dBm | tt, 3sigma of 3 samples | -2.7658 | -1.4425 | met on the schematic |
| supply power at idle, from a transient | at most 30 | 23.723 | mW | tt | 23.723 | 23.723 | met |
| abs(A1) of the CDS stage 1 at 7.5 GHz | at least 4.09, at most 4.99 | 5.0457 |  | ff_cold | 4.1319 | 5.0457 | missed |
| distance between the model's IIP3 and the transistors' on each mismatch sample | at most 1.5 | 2.663 | dB | tt sample 2 | 2.035 | 2.663 | missed on the schematic |
