* an inverter with an always-on PMOS load, which shorts the rails while A is 1
.subckt pseudo_nmos A Y VDD VSS
Xdrive Y A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xload Y VSS VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
.ends
