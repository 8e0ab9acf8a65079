* an instance of a subcircuit that no file defines
x1 a 0 no_such_cell
v1 a 0 1
.control
tran 1n 10n
quit
.endc
.end
