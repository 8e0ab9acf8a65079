* ms_reg2, written by isofeed.views.schematic from its sizes file
.subckt ms_reg2 CK D0 D1 Q0 Q1 QN0 QN1 VDD VSS
Xclock_n_n ckn CK VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xclock_n_p ckn CK VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xclock_p_n ckp ckn VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xclock_p_p ckp ckn VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xinput0_n m0 ckn D0 VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xinput0_p m0 ckp D0 VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster0_n mb0 m0 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster0_p mb0 m0 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep0_clock_n m0 ckp master_keep0_n VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep0_data_n master_keep0_n mb0 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep0_clock_p m0 ckn master_keep0_p VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep0_data_p master_keep0_p mb0 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_pass0_n s0 ckp mb0 VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_pass0_p s0 ckn mb0 VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave0_n Q0 s0 VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xslave0_p Q0 s0 VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xslave_keep0_clock_n s0 ckn slave_keep0_n VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep0_data_n slave_keep0_n Q0 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep0_clock_p s0 ckp slave_keep0_p VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep0_data_p slave_keep0_p Q0 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_out0_n QN0 Q0 VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xslave_out0_p QN0 Q0 VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xinput1_n m1 ckn D1 VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xinput1_p m1 ckp D1 VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster1_n mb1 m1 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster1_p mb1 m1 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep1_clock_n m1 ckp master_keep1_n VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep1_data_n master_keep1_n mb1 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep1_clock_p m1 ckn master_keep1_p VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xmaster_keep1_data_p master_keep1_p mb1 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_pass1_n s1 ckp mb1 VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_pass1_p s1 ckn mb1 VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave1_n Q1 s1 VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xslave1_p Q1 s1 VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xslave_keep1_clock_n s1 ckn slave_keep1_n VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep1_data_n slave_keep1_n Q1 VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep1_clock_p s1 ckp slave_keep1_p VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_keep1_data_p slave_keep1_p Q1 VDD VDD sg13_lv_pmos w=0.420u l=0.13u ng=1 m=1
Xslave_out1_n QN1 Q1 VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xslave_out1_p QN1 Q1 VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
.ends
