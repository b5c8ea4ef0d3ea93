.subckt leaf_dummy clk_r clk_f clk_main vdd vss

* Leaf 16 of each tree has no slice. These gates copy the clock pins of a slice and its mux,
* so the last tree stage drives the same load on both of its leaves at every corner. The
* copies have their drains on a rail, where the slice's x and switch nodes swing under the
* clock, so one extra pair per phase adds the Miller charge that they miss.

* RISING PHASE, SLICE CLOCK PIN
xsw_r_p vss clk_r vss vss sg13_lv_nmos w=2u l=0.13u           $ vtc switch, p side
xsw_r_n vss clk_r vss vss sg13_lv_nmos w=2u l=0.13u           $ vtc switch, n side
xpu_r_p vdd clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u           $ vtc pull-up, p side
xpu_r_n vdd clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u           $ vtc pull-up, n side
xan_r_p vss clk_r vss vss sg13_lv_nmos w=0.5u l=2u            $ vtc auxiliary nmos, p side
xan_r_n vss clk_r vss vss sg13_lv_nmos w=0.5u l=2u            $ vtc auxiliary nmos, n side
xap_r_p vdd clk_r vdd vdd sg13_lv_pmos w=0.5u l=1u            $ vtc auxiliary pmos, p side
xap_r_n vdd clk_r vdd vdd sg13_lv_pmos w=0.5u l=1u            $ vtc auxiliary pmos, n side
xes_r_n en_set_r clk_r vss vss sg13_lv_nmos w=0.5u l=0.13u    $ comparator set enable
xes_r_p en_set_r clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u      $ comparator set enable
xer_r_n en_reset_r clk_r vss vss sg13_lv_nmos w=0.5u l=0.13u  $ comparator reset enable
xer_r_p en_reset_r clk_r vdd vdd sg13_lv_pmos w=1u l=0.13u    $ comparator reset enable
xmil_r_n vss clk_r vss vss sg13_lv_nmos w=1u l=0.2u           $ miller make-up, within 2 % of a slice
xmil_r_p vdd clk_r vdd vdd sg13_lv_pmos w=0.5u l=0.2u         $ miller make-up, within 2 % of a slice

* RISING PHASE, MUX SELECT
xsel_r_n vss clk_r vss vss sg13_lv_nmos w=0.5u l=0.13u
xsel_r_p vdd clk_r vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* FALLING PHASE, SLICE CLOCK PIN
xsw_f_p vss clk_f vss vss sg13_lv_nmos w=2u l=0.13u           $ same as the rising phase
xsw_f_n vss clk_f vss vss sg13_lv_nmos w=2u l=0.13u           $ same as the rising phase
xpu_f_p vdd clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u           $ same as the rising phase
xpu_f_n vdd clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u           $ same as the rising phase
xan_f_p vss clk_f vss vss sg13_lv_nmos w=0.5u l=2u            $ same as the rising phase
xan_f_n vss clk_f vss vss sg13_lv_nmos w=0.5u l=2u            $ same as the rising phase
xap_f_p vdd clk_f vdd vdd sg13_lv_pmos w=0.5u l=1u            $ same as the rising phase
xap_f_n vdd clk_f vdd vdd sg13_lv_pmos w=0.5u l=1u            $ same as the rising phase
xes_f_n en_set_f clk_f vss vss sg13_lv_nmos w=0.5u l=0.13u    $ same as the rising phase
xes_f_p en_set_f clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u      $ same as the rising phase
xer_f_n en_reset_f clk_f vss vss sg13_lv_nmos w=0.5u l=0.13u  $ same as the rising phase
xer_f_p en_reset_f clk_f vdd vdd sg13_lv_pmos w=1u l=0.13u    $ same as the rising phase
xmil_f_n vss clk_f vss vss sg13_lv_nmos w=1u l=0.2u           $ miller make-up, within 2 % of a slice
xmil_f_p vdd clk_f vdd vdd sg13_lv_pmos w=0.5u l=0.2u         $ miller make-up, within 2 % of a slice

* FALLING PHASE, SELECT COPY
xsel_f_n vss clk_f vss vss sg13_lv_nmos w=0.5u l=0.13u
xsel_f_p vdd clk_f vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* MAIN CLOCK, RETIMING LATCH PIN
xclkb_n clk_b clk_main vss vss sg13_lv_nmos w=0.3u l=0.13u    $ latch clock inverter
xclkb_p clk_b clk_main vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ latch clock inverter
xli_n vss clk_main vss vss sg13_lv_nmos w=0.3u l=0.13u        $ clocked inverter, narrower as its source is off the rail
xkeep_p vdd clk_main vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ clocked keeper
.ends
