* ftl_hs_carry without its NCLK port
.subckt ftl_hs_carry A B CI CON CLK VREF VDD VSS
Xload CON CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
