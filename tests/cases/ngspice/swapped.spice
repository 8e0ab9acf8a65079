* ftl_hs_carry with A and CI swapped on its .subckt line
.subckt ftl_hs_carry CI B A CON CLK NCLK VREF VDD VSS
Xload CON CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
