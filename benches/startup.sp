ADC start-up with the clock running
.include cells/adc.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10n {vdd})
vload vdd_load 0 {vdd}
* trim levels come from their own source: the top level reads a node named vdd past its
* hundredth port as the parameter vdd
vtrim trim_high 0 pwl(0 0 10n {vdd})

* CLOCK AND INPUTS
vclk clk_source 0 pulse(0 {vdd} 0.3125n 30p 30p 0.595n 1.25n)
rclk clk_source clk 50
vinp vinp_source 0 0.6
vinn vinn_source 0 0.6
rinp vinp_source vinp 25
rinn vinn_source vinn 25

* CONVERTER, TRIMS AT 16
xadc vinp vinn clk vdd 0 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0
+ 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0
+ 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 d_1
+ d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 adc

* OUTPUT LOADS
xload_1 load_1 d_1 vdd_load 0 sg13g2_buf_1
xload_2 load_2 d_2 vdd_load 0 sg13g2_buf_1
xload_3 load_3 d_3 vdd_load 0 sg13g2_buf_1
xload_4 load_4 d_4 vdd_load 0 sg13g2_buf_1
xload_5 load_5 d_5 vdd_load 0 sg13g2_buf_1
xload_6 load_6 d_6 vdd_load 0 sg13g2_buf_1
xload_7 load_7 d_7 vdd_load 0 sg13g2_buf_1
xload_8 load_8 d_8 vdd_load 0 sg13g2_buf_1
xload_9 load_9 d_9 vdd_load 0 sg13g2_buf_1
xload_10 load_10 d_10 vdd_load 0 sg13g2_buf_1
xload_11 load_11 d_11 vdd_load 0 sg13g2_buf_1
xload_12 load_12 d_12 vdd_load 0 sg13g2_buf_1
xload_13 load_13 d_13 vdd_load 0 sg13g2_buf_1
xload_14 load_14 d_14 vdd_load 0 sg13g2_buf_1
xload_15 load_15 d_15 vdd_load 0 sg13g2_buf_1

* 16 cycles past a run of 8 toggles, with room for a start of up to 4 cycles
* uic matches the supply at 0 V and keeps ss_cold fast: without it a 12 ns record took 729 s there, against 60 s
.options method=gear reltol=1e-3
.tran 20p 45n uic
.control
save vdd xadc.sub_1 xadc.sub_f_1
run
wrdata startup.txt v(vdd) v(xadc.sub_1) v(xadc.sub_f_1)
.endc
.end
