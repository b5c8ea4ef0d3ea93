.subckt slice inp inn clk_r clk_f trim_rise_0 trim_rise_1 trim_rise_2 trim_rise_3 trim_rise_4
+ trim_fall_0 trim_fall_1 trim_fall_2 trim_fall_3 trim_fall_4
+ tap_rise_p tap_rise_n tap_fall_p tap_fall_n q_rise q_fall vdd vss

* VOLTAGE-TO-TIME CONVERTERS
xvtc_p inp clk_r clk_f rise_p fall_p vdd vss vtc
xvtc_n inn clk_r clk_f rise_n fall_n vdd vss vtc

* TIME COMPARATORS
xcomp_rise rise_p rise_n clk_r trim_rise_0 trim_rise_1 trim_rise_2 trim_rise_3 trim_rise_4
+ tap_rise_p tap_rise_n q_rise vdd vss time_comparator
xcomp_fall fall_p fall_n clk_f trim_fall_0 trim_fall_1 trim_fall_2 trim_fall_3 trim_fall_4
+ tap_fall_p tap_fall_n q_fall vdd vss time_comparator
.ends
