.subckt vtc in clk_r clk_f out_rise out_fall vdd vss
xmi d in vss vss sg13_lv_nmos w=4u l=0.5u
xsw_r x_r clk_r d vss sg13_lv_nmos w=2u l=0.13u
xpu_r x_r clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn_r out_rise x_r vss vss sg13_lv_nmos w=1u l=0.13u
xbp_r out_rise x_r vdd vdd sg13_lv_pmos w=2u l=0.13u
xsw_f x_f clk_f d vss sg13_lv_nmos w=2u l=0.13u
xpu_f x_f clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn_f out_fall x_f vss vss sg13_lv_nmos w=1u l=0.13u
xbp_f out_fall x_f vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
