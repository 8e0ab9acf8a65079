* an inverter without its PMOS, whose output floats while A is 0
.subckt pull_down_only A Y VDD VSS
Xdrive Y A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
.ends
