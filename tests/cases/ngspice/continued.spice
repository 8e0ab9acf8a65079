* ftl_hs_carry whose port list runs over continuation lines with a comment between them
.subckt ftl_hs_carry A B CI
+ CON CLK NCLK
* the straps
+ VREF VDD VSS
Xload CON CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
