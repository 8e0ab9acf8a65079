* a measure past the end of the transient
v1 a 0 1
r1 a 0 1k
.control
tran 1n 10n
meas tran late find v(a) at=50n
quit
.endc
.end
