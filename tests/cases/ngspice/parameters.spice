* ftl_hs_carry with parameters after its ports, one of them spaced around its equals sign
.SUBCKT ftl_hs_carry A B CI CON CLK NCLK VREF VDD VSS wl = 0.5u wn=0.8u
Xload CON CLK VDD VDD sg13_lv_pmos w={wl} l=0.13u
.ENDS
* mirror_adder with its parameters after params:
.subckt mirror_adder A B CI S CO VDD VSS params: size=1
.ends
