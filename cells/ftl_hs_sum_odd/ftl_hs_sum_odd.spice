* ftl_hs_sum_odd, written by isofeed.views.schematic from its sizes file
.subckt ftl_hs_sum_odd A B CIN CO S CLK NCLK VREF VDD VSS
Xbuffer_a1_n an A VSS VSS sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1
Xbuffer_a1_p an A VDD VDD sg13_lv_pmos w=0.800u l=0.13u ng=1 m=1
Xbuffer_a2_n ab an VSS VSS sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1
Xbuffer_a2_p ab an VDD VDD sg13_lv_pmos w=0.800u l=0.13u ng=1 m=1
Xbuffer_b1_n bn B VSS VSS sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1
Xbuffer_b1_p bn B VDD VDD sg13_lv_pmos w=0.800u l=0.13u ng=1 m=1
Xbuffer_b2_n bb bn VSS VSS sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1
Xbuffer_b2_p bb bn VDD VDD sg13_lv_pmos w=0.800u l=0.13u ng=1 m=1
Xload sn CLK VDD VDD sg13_lv_pmos w=0.400u l=0.13u ng=1 m=1
Xreset_p sn NCLK VREF VDD sg13_lv_pmos w=0.500u l=0.13u ng=1 m=1
Xreset_n sn CLK VREF VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=2
Xall_c sn CIN m1 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xall_y m1 bn m2 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xall_x m2 an f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xcarry sn CO p VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xany_x p an f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xany_y p bn f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xany_c p CIN f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xoutput1_n so sn VSS VSS sg13_lv_nmos w=0.360u l=0.13u ng=1 m=1
Xoutput1_p so sn VDD VDD sg13_lv_pmos w=0.960u l=0.13u ng=1 m=1
Xoutput2_n S so VSS VSS sg13_lv_nmos w=0.360u l=0.13u ng=1 m=1
Xoutput2_p S so VDD VDD sg13_lv_pmos w=0.960u l=0.13u ng=1 m=1
.ends
