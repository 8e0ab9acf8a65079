* ftl_hs_sum_odd, written by isofeed.views.schematic from its sizes file
.subckt ftl_hs_sum_odd AN BN CIN MAJN S CLK NCLK VREF VDD VSS
Xload sn CLK VDD VDD sg13_lv_pmos w=0.150u l=0.13u ng=1 m=1
Xreset_p sn NCLK VREF VDD sg13_lv_pmos w=0.900u l=0.13u ng=1 m=1
Xreset_n sn CLK VREF VSS sg13_lv_nmos w=0.950u l=0.13u ng=1 m=1
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.900u l=0.13u ng=1 m=1
Xall_c sn CIN m1 VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xall_y m1 BN m2 VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xall_x m2 AN f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xcarry sn MAJN p VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_x p AN f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_y p BN f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xany_c p CIN f VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=1
Xoutput1_n so sn VSS VSS sg13_lv_nmos w=0.360u l=0.13u ng=1 m=1
Xoutput1_p so sn VDD VDD sg13_lv_pmos w=0.960u l=0.13u ng=1 m=1
Xoutput2_n S so VSS VSS sg13_lv_nmos w=0.360u l=0.13u ng=1 m=1
Xoutput2_p S so VDD VDD sg13_lv_pmos w=0.960u l=0.13u ng=1 m=1
.ends
