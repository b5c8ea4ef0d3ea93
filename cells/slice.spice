.subckt slice inp inn clk trim_rise_0 trim_rise_1 trim_rise_2 trim_rise_3 trim_rise_4
+ trim_fall_0 trim_fall_1 trim_fall_2 trim_fall_3 trim_fall_4
+ tap_rise_p tap_rise_n tap_fall_p tap_fall_n q_rise q_fall vdd vss

* VOLTAGE-TO-TIME CONVERTERS
xvtc_p inp clk rise_p fall_p vdd vss vtc
xvtc_n inn clk rise_n fall_n vdd vss vtc

* TIME COMPARATORS
xcomp_rise rise_p rise_n clk trim_rise_0 trim_rise_1 trim_rise_2 trim_rise_3 trim_rise_4
+ tap_rise_p tap_rise_n q_rise vdd vss time_comparator
* a higher input makes the p side rise later on the pull-up edge, so the n side feeds in_p
xcomp_fall fall_n fall_p clk_b trim_fall_0 trim_fall_1 trim_fall_2 trim_fall_3 trim_fall_4
+ tap_fall_p tap_fall_n q_fall vdd vss time_comparator

* FALLING-COMPARATOR ENABLE
xclk_b_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u         $ drives two latch enables
xclk_b_p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u           $ twice the nmos
.ends
