.subckt vtc in clk out_rise out_fall vdd vss

* PULL-DOWN, RISING EDGE
* 2 um2 of gate keeps the threshold sigma near 0.15 LSB
xm1 x in pd vss sg13_lv_nmos w=4u l=0.5u
xm2 pd clk vss vss sg13_lv_nmos w=2u l=0.13u

* PULL-UP, FALLING EDGE
xm4 x in pu vdd sg13_lv_pmos w=8u l=0.25u
xm5 pu clk vdd vdd sg13_lv_pmos w=4u l=0.13u

* AUXILIARY INVERTER
* sets the slowest conversion, when the input device is near cut-off
xma_n x clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xma_p x clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* EDGE BUFFERS
* out_rise rises after the clock's rising edge, out_fall after its falling edge
xbr_n out_rise x vss vss sg13_lv_nmos w=0.5u l=0.13u
xbr_p out_rise x vdd vdd sg13_lv_pmos w=1u l=0.13u
xbf1_n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u
xbf1_p xb x vdd vdd sg13_lv_pmos w=1u l=0.13u
xbf2_n out_fall xb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbf2_p out_fall xb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
