Raw file formats
V1 in 0 dc 1.2 ac 1 sin(0.6 0.5 1g)
R1 in out 1k
R2 out 0 3k
C1 out 0 0.1p

.control
set num_threads=1
op
ac lin 4 1meg 1g
tran 10p 2n

* binary, one plot after another
set appendwrite
setplot op1
write raw_binary.raw
setplot ac1
write raw_binary.raw
setplot tran1
write raw_binary.raw v(in) v(out)

* the same plots in ASCII
set filetype=ascii
setplot op1
write raw_ascii.raw
setplot ac1
write raw_ascii.raw
setplot tran1
write raw_ascii.raw v(in) v(out)
.endc
.end
