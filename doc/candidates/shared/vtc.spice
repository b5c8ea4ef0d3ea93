.subckt vtc in clk_r clk_f out_rise out_fall vdd vss

* INPUT DEVICE
* one device at the rail serves both edges, so its threshold and current errors are common to them
xmi d in vss vss sg13_lv_nmos w=4u l=0.5u                      $ 2 um2 of gate

* RISING-EDGE NODE
xsw_r x_r clk_r d vss sg13_lv_nmos w=0.5u l=0.13u              $ small, keeps the drain node light
xpu_r x_r clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u              $ resets x_r within its off half period
xan_r x_r clk_r vss vss sg13_lv_nmos w=0.75u l=3u              $ auxiliary, 2.25 um2 for matching
xap_r x_r clk_r vdd vdd sg13_lv_pmos w=0.5u l=1u               $ auxiliary, off while x_r converts
xbn_r out_rise x_r vss vss sg13_lv_nmos w=0.5u l=0.13u         $ weak nmos, trips early on a falling x
xbp_r out_rise x_r vdd vdd sg13_lv_pmos w=3u l=0.13u           $ fast full-rail edge for the comparator

* FALLING-EDGE NODE
xsw_f x_f clk_f d vss sg13_lv_nmos w=0.5u l=0.13u              $ mirrors the rising node
xpu_f x_f clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u              $ mirrors the rising node
xan_f x_f clk_f vss vss sg13_lv_nmos w=0.75u l=3u              $ mirrors the rising node
xap_f x_f clk_f vdd vdd sg13_lv_pmos w=0.5u l=1u               $ mirrors the rising node
xbn_f out_fall x_f vss vss sg13_lv_nmos w=0.5u l=0.13u         $ mirrors the rising node
xbp_f out_fall x_f vdd vdd sg13_lv_pmos w=3u l=0.13u           $ mirrors the rising node
.ends
