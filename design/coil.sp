* KARDIS lumped coil
* Series L and R with Q of 10 at 7.5 GHz. The coils sit off the core.
.subckt coil a b l=1n
.param rs={2*3.14159265*7.5e9*l/10}
Lcoil a mid {l}
Rcoil mid b {rs}
.ends coil
