* a model library that is not there
.lib /nonexistent/models.lib mos_tt
v1 a 0 1
r1 a 0 1k
.control
tran 1n 10n
quit
.endc
.end
