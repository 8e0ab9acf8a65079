* two sources that set one node to different voltages
v1 a 0 1
v2 a 0 2
.control
tran 1n 10n
quit
.endc
.end
