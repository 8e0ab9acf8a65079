* mirror_adder, written by isofeed.views.schematic from its sizes file
.subckt mirror_adder A B CI S CO VDD VSS
Xcarry_pair_a_n x_n A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_pair_a_p x_p A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xcarry_pair_b_n cn B x_n VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_pair_b_p cn B x_p VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xcarry_in_n cn CI y_n VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_in_p cn CI y_p VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xcarry_either_a_n y_n A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_either_a_p y_p A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xcarry_either_b_n y_n B VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_either_b_p y_p B VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_all_a_n p1_n A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_all_a_p p1_p A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_all_b_n p2_n B p1_n VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_all_b_p p2_p B p1_p VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_all_c_n sn CI p2_n VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_all_c_p sn CI p2_p VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_carry_n sn cn q_n VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_carry_p sn cn q_p VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_any_c_n q_n CI VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_any_c_p q_p CI VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_any_b_n q_n B VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_any_b_p q_p B VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_any_a_n q_n A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_any_a_p q_p A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xcarry_out_n CO cn VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xcarry_out_p CO cn VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
Xsum_out_n S sn VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 m=1
Xsum_out_p S sn VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1
.ends
