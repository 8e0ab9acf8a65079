* ftl_hs_carry defined twice, with its ports in two orders
.subckt ftl_hs_carry A B CI CON CLK NCLK VREF VDD VSS
.ends
.subckt ftl_hs_carry CI B A CON CLK NCLK VREF VDD VSS
.ends
