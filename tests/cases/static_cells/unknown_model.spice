* an inverter with a device model that the evaluator does not know
.subckt unknown_model A Y VDD VSS
Xdrive_n Y A VSS VSS sg13_hv_nmos w=0.740u l=0.45u ng=1 m=1
Xdrive_p Y A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
.ends
