.subckt time_comparator in_p in_n clk code_0 code_1 code_2 code_3 code_4 tap_p tap_n q vdd vss

* INPUT INVERTERS
* the first inverter's pull-down sets the delay per fF of the trim and tap caps
xi1p_n tap_p in_p vss vss sg13_lv_nmos w=2.1u l=0.13u          $ about 1.7 ps per trim unit at tt, g near 1
xi1p_p tap_p in_p vdd vdd sg13_lv_pmos w=4u l=0.13u            $ resets 190 fF of tap well inside half a period
xi1n_n tap_n in_n vss vss sg13_lv_nmos w=2.1u l=0.13u          $ matches the p side
xi1n_p tap_n in_n vdd vdd sg13_lv_pmos w=4u l=0.13u            $ matches the p side
xi2p_n req_p tap_p vss vss sg13_lv_nmos w=0.6u l=0.13u         $ weak nmos, strong pmos: trips early on a falling tap
xi2p_p req_p tap_p vdd vdd sg13_lv_pmos w=2u l=0.13u         $ drives the mutex inputs
xi2n_n req_n tap_n vss vss sg13_lv_nmos w=0.6u l=0.13u         $ matches the p side
xi2n_p req_n tap_n vdd vdd sg13_lv_pmos w=2u l=0.13u         $ matches the p side

* TRIM
xtrim tap_p code_0 code_1 code_2 code_3 code_4 vss trim_bank
* dummy held at code 16, so the two sides match at the design centre
xdummy tap_n vss vss vss vss vdd vss trim_bank

* NAND MUTEX
* At ss_cold the pair regenerates with only tens of mV of overdrive, so its devices are sized
* well above the 10 fF of wiring on each output to keep the time constant near 130 ps.
xmp_a1 grant_pb req_p vdd vdd sg13_lv_pmos w=2u l=0.13u        $ pull-up, most of the regeneration gain
xmp_a2 grant_pb grant_nb vdd vdd sg13_lv_pmos w=2u l=0.13u     $ pull-up, most of the regeneration gain
xmp_a3 grant_pb req_p mid_p vss sg13_lv_nmos w=3u l=0.13u      $ stacked pair, outweighs the wiring
xmp_a4 mid_p grant_nb vss vss sg13_lv_nmos w=3u l=0.13u        $ stacked pair, outweighs the wiring
xmn_a1 grant_nb req_n vdd vdd sg13_lv_pmos w=2u l=0.13u        $ matches the p half
xmn_a2 grant_nb grant_pb vdd vdd sg13_lv_pmos w=2u l=0.13u     $ matches the p half
xmn_a3 grant_nb req_n mid_n vss sg13_lv_nmos w=3u l=0.13u      $ matches the p half
xmn_a4 mid_n grant_pb vss vss sg13_lv_nmos w=3u l=0.13u        $ matches the p half

* METASTABILITY FILTER
* a grant passes only once its own NAND output is a threshold below the other
xfp_p win_p grant_pb grant_nb vdd sg13_lv_pmos w=1u l=0.13u  $ passes the grant, drives 5 fF of wiring
xfp_n win_p grant_pb vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum, holds win_p low at rest
xfn_p win_n grant_nb grant_pb vdd sg13_lv_pmos w=1u l=0.13u  $ matches the p half
xfn_n win_n grant_nb vss vss sg13_lv_nmos w=0.3u l=0.13u       $ matches the p half

* HOLD LATCH ENABLE
* The drawn slice's wiring brings the decision to the latch as clk falls at ss_cold. Two inverters
* keep the window open that much longer, well before the requests withdraw. Each half has its own.
xes1_n en_set_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u        $ two gates of load
xes1_p en_set_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the nmos
xes2_n en_set en_set_b vss vss sg13_lv_nmos w=0.5u l=0.13u     $ two gates of load
xes2_p en_set en_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u       $ twice the nmos
xer1_n en_reset_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u      $ matches the set half
xer1_p en_reset_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u        $ matches the set half
xer2_n en_reset en_reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches the set half
xer2_p en_reset en_reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u   $ matches the set half

* HOLD LATCH
* set and reset pass only while the enable is high, so the latch is shut before the requests withdraw
xls_p1 set_b win_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ minimum, gated set
xls_p2 set_b en_set vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ minimum, gated set
xls_n1 set_b win_p ls vss sg13_lv_nmos w=1u l=0.13u            $ stacked pair, sets within the window at ss_cold
xls_n2 ls en_set vss vss sg13_lv_nmos w=1u l=0.13u             $ stacked pair, sets within the window at ss_cold
xlr_p1 reset_b win_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ minimum, gated reset
xlr_p2 reset_b en_reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, gated reset
xlr_n1 reset_b win_n lr vss sg13_lv_nmos w=1u l=0.13u          $ matches the set pair
xlr_n2 lr en_reset vss vss sg13_lv_nmos w=1u l=0.13u           $ matches the set pair
xlq_p1 q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u             $ drives the output mux
xlq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u                $ drives the output mux
xlq_n1 q set_b lq vss sg13_lv_nmos w=0.5u l=0.13u              $ drives the output mux
xlq_n2 lq qb vss vss sg13_lv_nmos w=0.5u l=0.13u               $ drives the output mux
xlb_p1 qb reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ minimum, internal node
xlb_p2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u                $ minimum, internal node
xlb_n1 qb reset_b lb vss sg13_lv_nmos w=0.5u l=0.13u           $ stacked pair
xlb_n2 lb q vss vss sg13_lv_nmos w=0.5u l=0.13u                $ stacked pair

* WIRING OF THE FIRST DRAWING
* The decision path carries the wiring that the first drawing's extraction put on these nodes,
* so the schematic meets the same loads until the slice is drawn again.
cw_grant_p grant_pb vss 10f
cw_grant_n grant_nb vss 10f
cw_win_p win_p vss 5f
cw_win_n win_n vss 5f
cw_tap_p tap_p vss 15f
cw_tap_n tap_n vss 15f
.ends
