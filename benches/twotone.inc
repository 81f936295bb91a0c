* Two-tone transient settings
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
.tran 0.5p 7n 0 0.5p
