* Noise figure against a 290 K source
* The source resistor is noiseless, so its own noise is added here at 290 K. An instance temp
* would not hold it there, because ngspice 45 reads temp as an offset from TNOM at every corner.
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
