.subckt time_comparator in_p in_n clk code_0 code_1 code_2 code_3 code_4 tap_p tap_n q vdd vss

* INPUT INVERTERS
* the first inverter's pull-down sets the delay per fF of the trim and tap caps
xi1p_n tap_p in_p vss vss sg13_lv_nmos w=1.6u l=0.13u
xi1p_p tap_p in_p vdd vdd sg13_lv_pmos w=4u l=0.13u
xi1n_n tap_n in_n vss vss sg13_lv_nmos w=1.6u l=0.13u
xi1n_p tap_n in_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2p_n req_p tap_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p_p req_p tap_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xi2n_n req_n tap_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2n_p req_n tap_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* TRIM
xtrim tap_p code_0 code_1 code_2 code_3 code_4 vss trim_bank
* dummy held at code 16, so the two sides match at the design centre
xdummy tap_n vss vss vss vss vdd vss trim_bank

* NAND MUTEX
xmp_a1 grant_pb req_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_a2 grant_pb grant_nb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_a3 grant_pb req_p mid_p vss sg13_lv_nmos w=1u l=0.13u
xmp_a4 mid_p grant_nb vss vss sg13_lv_nmos w=1u l=0.13u
xmn_a1 grant_nb req_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_a2 grant_nb grant_pb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_a3 grant_nb req_n mid_n vss sg13_lv_nmos w=1u l=0.13u
xmn_a4 mid_n grant_pb vss vss sg13_lv_nmos w=1u l=0.13u

* METASTABILITY FILTER
* a grant passes only once its own NAND output is a threshold below the other
xfp_p win_p grant_pb grant_nb vdd sg13_lv_pmos w=0.5u l=0.13u
xfp_n win_p grant_pb vss vss sg13_lv_nmos w=0.3u l=0.13u
xfn_p win_n grant_nb grant_pb vdd sg13_lv_pmos w=0.5u l=0.13u
xfn_n win_n grant_nb vss vss sg13_lv_nmos w=0.3u l=0.13u

* HOLD LATCH
* set and reset pass only while clk is high, so the latch is shut before the requests withdraw
xls_p1 set_b win_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xls_p2 set_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xls_n1 set_b win_p ls vss sg13_lv_nmos w=0.5u l=0.13u
xls_n2 ls clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xlr_p1 reset_b win_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlr_p2 reset_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlr_n1 reset_b win_n lr vss sg13_lv_nmos w=0.5u l=0.13u
xlr_n2 lr clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xlq_p1 q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlq_n1 q set_b lq vss sg13_lv_nmos w=0.5u l=0.13u
xlq_n2 lq qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xlb_p1 qb reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb_p2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb_n1 qb reset_b lb vss sg13_lv_nmos w=0.5u l=0.13u
xlb_n2 lb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
