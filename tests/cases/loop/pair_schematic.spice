* pair of gates, a hierarchical schematic for the provenance tests
.subckt gate OUT IN VDD VSS
Xload OUT VSS VDD VDD sg13_lv_pmos w=0.500u l=0.13u ng=1 m=1
Xpull OUT IN VSS VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=2
.ends
.subckt pair IN OUT VDD VSS
Xfirst mid IN VDD VSS gate
Xsecond OUT mid VDD VSS gate
.ends
