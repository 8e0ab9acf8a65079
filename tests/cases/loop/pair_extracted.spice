* pair of gates, flat with wiring capacitance, for the provenance tests
.subckt pair IN OUT VDD VSS
X0 xfirst_OUT VSS VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 xfirst_OUT IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
X2 VSS IN xfirst_OUT VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
X3 OUT VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X4 OUT xfirst_OUT VSS VSS sg13_lv_nmos w=8e-07 l=1.3e-07
X5 VSS xfirst_OUT OUT VSS sg13_lv_nmos w=0.8u l=130n
Cw0 IN VSS 2.1e-16
Cw1 xfirst_OUT VSS 0.4f
.ends pair
