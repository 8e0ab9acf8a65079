* ftl_hs_carry, written by isofeed.views.schematic from its sizes file
.subckt ftl_hs_carry A B CI CON CLK NCLK VREF VDD VSS
Xload CON CLK VDD VDD sg13_lv_pmos w=0.240u l=0.13u ng=1 m=1
Xreset_p CON NCLK VREF VDD sg13_lv_pmos w=0.900u l=0.13u ng=1 m=1
Xreset_n CON CLK VREF VSS sg13_lv_nmos w=0.950u l=0.13u ng=1 m=1
Xfooter f NCLK VSS VSS sg13_lv_nmos w=0.600u l=0.13u ng=1 m=2
Xpair_ab_top CON B n1 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xpair_ab_bottom n1 A f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xpair_ba_top CON A n2 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xpair_ba_bottom n2 B f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xcarry_a_top CON CI n3 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xcarry_a_bottom n3 A f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xcarry_b_top CON CI n4 VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
Xcarry_b_bottom n4 B f VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
.ends
