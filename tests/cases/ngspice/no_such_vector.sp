* a measure and a write of a node that the circuit lacks
v1 a 0 1
r1 a 0 1k
.control
tran 1n 10n
meas tran lost find v(zz) at=5n
wrdata lost.txt v(zz)
quit
.endc
.end
