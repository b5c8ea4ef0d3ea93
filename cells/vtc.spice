.subckt vtc in clk out_rise out_fall vdd vss

* PULL-DOWN, RISING EDGE
xm1 x in pd vss sg13_lv_nmos w=4u l=0.5u                       $ 2 um2 of gate for sigma near 0.15 LSB
xm2 pd clk vss vss sg13_lv_nmos w=2u l=0.13u                   $ switch, several times M1's conductance

* PULL-UP, FALLING EDGE
xm4 x in pu vdd sg13_lv_pmos w=8u l=0.25u                      $ 2 um2 of gate, twice M1's width for the weaker hole mobility
xm5 pu clk vdd vdd sg13_lv_pmos w=4u l=0.13u                   $ switch, twice M2 for the pmos

* AUXILIARY INVERTER
* sets the slowest conversion, when the input device is near cut-off
xma_n x clk vss vss sg13_lv_nmos w=0.3u l=0.13u                $ minimum, bounds the slow side at ss_cold
xma_p x clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u                $ twice the nmos for matched bounds

* EDGE BUFFERS
* out_rise rises after the clock's rising edge, out_fall after its falling edge
xbr_n out_rise x vss vss sg13_lv_nmos w=0.5u l=0.13u           $ drives the rising comparator's 1.6/4 um inverter
xbr_p out_rise x vdd vdd sg13_lv_pmos w=1u l=0.13u             $ twice the nmos
xbf1_n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u                $ light load on x
xbf1_p xb x vdd vdd sg13_lv_pmos w=1u l=0.13u                  $ twice the nmos
xbf2_n out_fall xb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ drives the falling comparator's input inverter
xbf2_p out_fall xb vdd vdd sg13_lv_pmos w=1u l=0.13u           $ twice the nmos
.ends
