* ftl_hs_sum_even with its FTL node sn, a case for the reset-level bench
.subckt ftl_hs_sum_even A B CI MAJN S CLK NCLK
+ VREF VDD VSS
Xload sn CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
Xreset_p sn NCLK VREF VDD sg13_lv_pmos w=0.4u l=0.13u
Xreset_n sn CLK VREF VSS sg13_lv_nmos w=0.4u l=0.13u
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Xall_c sn CI m1 VSS sg13_lv_nmos w=0.8u l=0.13u
Xcarry sn MAJN f VSS sg13_lv_nmos w=0.8u l=0.13u
Xoutput_n S sn VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xoutput_p S sn VDD VDD sg13_lv_pmos w=0.96u l=0.13u
Cw0 sn VSS 1.2e-15
.ends
