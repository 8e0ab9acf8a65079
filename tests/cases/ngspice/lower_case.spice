* ftl_hs_carry with its ports in lower case, which SPICE reads as the same names
.subckt ftl_hs_carry a b ci con clk nclk vref vdd vss
.ends
