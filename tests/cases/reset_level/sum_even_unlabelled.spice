* ftl_hs_sum_even whose FTL node lost its label, a case for the reset-level bench
.subckt ftl_hs_sum_even A B CI MAJN S CLK NCLK
+ VREF VDD VSS
Xload a_120_340# CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
Xreset_p a_120_340# NCLK VREF VDD sg13_lv_pmos w=0.4u l=0.13u
Xreset_n a_120_340# CLK VREF VSS sg13_lv_nmos w=0.4u l=0.13u
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Xall_c a_120_340# CI m1 VSS sg13_lv_nmos w=0.8u l=0.13u
Xcarry a_120_340# MAJN f VSS sg13_lv_nmos w=0.8u l=0.13u
Xoutput_n S a_120_340# VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xoutput_p S a_120_340# VDD VDD sg13_lv_pmos w=0.96u l=0.13u
Cw0 a_120_340# VSS 1.2e-15
.ends
