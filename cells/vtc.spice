.subckt vtc in clk_r clk_f out_rise out_fall vdd vss

* RISING-EDGE NODE
xmi_r x_r in s_r vss sg13_lv_nmos w=4u l=0.5u                  $ 2 um2 of gate
xsw_r s_r clk_r vss vss sg13_lv_nmos w=2u l=0.13u              $ switch, several times the input conductance
xpu_r x_r clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u              $ resets x_r within its off half period
xan_r x_r clk_r vss vss sg13_lv_nmos w=0.5u l=2u               $ auxiliary, bounds the slow side, long for matching
xap_r x_r clk_r vdd vdd sg13_lv_pmos w=0.5u l=1u               $ auxiliary, off while x_r converts
xbn_r out_rise x_r vss vss sg13_lv_nmos w=0.5u l=0.13u         $ weak nmos, trips early on a falling x
xbp_r out_rise x_r vdd vdd sg13_lv_pmos w=3u l=0.13u           $ fast full-rail edge for the comparator

* FALLING-EDGE NODE
xmi_f x_f in s_f vss sg13_lv_nmos w=4u l=0.5u                  $ mirrors the rising node
xsw_f s_f clk_f vss vss sg13_lv_nmos w=2u l=0.13u              $ mirrors the rising node
xpu_f x_f clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u              $ mirrors the rising node
xan_f x_f clk_f vss vss sg13_lv_nmos w=0.5u l=2u               $ mirrors the rising node
xap_f x_f clk_f vdd vdd sg13_lv_pmos w=0.5u l=1u               $ mirrors the rising node
xbn_f out_fall x_f vss vss sg13_lv_nmos w=0.5u l=0.13u         $ mirrors the rising node
xbp_f out_fall x_f vdd vdd sg13_lv_pmos w=3u l=0.13u           $ mirrors the rising node
.ends
