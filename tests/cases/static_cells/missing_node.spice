* an inverter whose PMOS line has lost its source
.subckt missing_node A Y VDD VSS
Xdrive_n Y A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xdrive_p Y A VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
.ends
