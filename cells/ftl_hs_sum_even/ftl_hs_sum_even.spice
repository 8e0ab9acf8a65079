* ftl_hs_sum_even, written by isofeed.views.schematic from its sizes file
.subckt ftl_hs_sum_even A B CI MAJN S CLK NCLK VREF VDD VSS
Xload sn CLK VDD VDD sg13_lv_pmos w=0.150u l=0.13u ng=1 m=1
Xreset_p sn NCLK VREF VDD sg13_lv_pmos w=0.900u l=0.13u ng=1 m=1
Xreset_n sn CLK VREF VSS sg13_lv_nmos w=0.950u l=0.13u ng=1 m=1
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.900u l=0.13u ng=1 m=1
Xall_c sn CI m1 VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xall_y m1 B m2 VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xall_x m2 A f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xcarry sn MAJN p VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_x p A f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_y p B f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_c p CI f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xoutput_n S sn VSS VSS sg13_lv_nmos w=0.360u l=0.13u ng=1 m=1
Xoutput_p S sn VDD VDD sg13_lv_pmos w=0.960u l=0.13u ng=1 m=1
.ends
