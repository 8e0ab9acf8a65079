* a transient far longer than any time-out of the project
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 1
quit
.endc
.end
