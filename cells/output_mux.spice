.subckt output_mux q_rise q_fall select clk cal_rise cal_fall d vdd vss

* SELECT LOGIC
* pick = cal_fall | (select & !cal_rise), pick_b is its complement
xn_crb cal_rise_b cal_rise vss vss sg13_lv_nmos w=0.3u l=0.13u     $ static control, minimum
xp_crb cal_rise_b cal_rise vdd vdd sg13_lv_pmos w=0.45u l=0.13u    $ static control, minimum
xn_ps1 pick_b select ps1 vss sg13_lv_nmos w=0.5u l=0.13u           $ two in series, 400 MHz path
xn_ps2 ps1 cal_rise_b vss vss sg13_lv_nmos w=0.5u l=0.13u          $ two in series, 400 MHz path
xn_pf pick_b cal_fall vss vss sg13_lv_nmos w=0.3u l=0.13u          $ static control, minimum
xp_ps pp select vdd vdd sg13_lv_pmos w=0.8u l=0.13u                $ in series with cal_fall pmos
xp_pr pp cal_rise_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ in series with cal_fall pmos
xp_pf pick_b cal_fall pp vdd sg13_lv_pmos w=1.0u l=0.13u           $ series pmos, carries the select rise
xn_pk pick pick_b vss vss sg13_lv_nmos w=0.4u l=0.13u              $ drives two mux gates
xp_pk pick pick_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ 2x nmos for equal edges

* MUX, INVERTING
xn_mf mux_b q_fall mf vss sg13_lv_nmos w=0.5u l=0.13u              $ two in series, drives latch input
xn_mfs mf pick vss vss sg13_lv_nmos w=0.5u l=0.13u                 $ two in series, drives latch input
xn_mr mux_b q_rise mr vss sg13_lv_nmos w=0.5u l=0.13u              $ two in series, drives latch input
xn_mrs mr pick_b vss vss sg13_lv_nmos w=0.5u l=0.13u               $ two in series, drives latch input
xp_mf pm q_fall vdd vdd sg13_lv_pmos w=1.0u l=0.13u                $ two in series, 2x nmos
xp_mfs pm pick vdd vdd sg13_lv_pmos w=1.0u l=0.13u                 $ two in series, 2x nmos
xp_mr mux_b q_rise pm vdd sg13_lv_pmos w=1.0u l=0.13u              $ two in series, 2x nmos
xp_mrs mux_b pick_b pm vdd sg13_lv_pmos w=1.0u l=0.13u             $ two in series, 2x nmos

* RETIMING LATCH, TRANSPARENT WHILE CLK IS HIGH
xn_clkb clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u              $ local clock complement, light load
xp_clkb clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ 2x nmos for equal edges
xn_li1 x clk li1 vss sg13_lv_nmos w=0.5u l=0.13u                   $ clocked inverter, stacked pair
xn_li2 li1 mux_b vss vss sg13_lv_nmos w=0.5u l=0.13u               $ clocked inverter, stacked pair
xp_li1 x clk_b li2 vdd sg13_lv_pmos w=1.0u l=0.13u                 $ clocked inverter, 2x nmos
xp_li2 li2 mux_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u               $ clocked inverter, 2x nmos
xn_xb x_b x vss vss sg13_lv_nmos w=0.4u l=0.13u                    $ keeper and output stage
xp_xb x_b x vdd vdd sg13_lv_pmos w=0.8u l=0.13u                    $ 2x nmos for equal edges
xn_k1 x clk_b k1 vss sg13_lv_nmos w=0.3u l=0.13u                   $ keeper, clocked so it never fights
xn_k2 k1 x_b vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ keeper, minimum
xp_k1 x clk k2 vdd sg13_lv_pmos w=0.3u l=0.13u                     $ keeper, minimum
xp_k2 k2 x_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u                   $ keeper, minimum

* OUTPUT
xn_d d x_b vss vss sg13_lv_nmos w=0.6u l=0.13u                     $ one buf_1 input plus wire
xp_d d x_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u                     $ 2x nmos for equal edges
.ends
