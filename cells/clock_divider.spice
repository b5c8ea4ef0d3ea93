.subckt clock_divider clk clk_main clk_sub vdd vss

* INPUT BUFFER
xn_in1 clk_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u     $ small load on the 50 ohm pin
xp_in1 clk_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ 2x nmos for equal edges
xn_in2 ck clk_b vss vss sg13_lv_nmos w=1.0u l=0.13u      $ drives flop clocks and replica path
xp_in2 ck clk_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u      $ 2x nmos for equal edges

* FLOP CLOCKS
xn_ckn ckn ck vss vss sg13_lv_nmos w=0.6u l=0.13u        $ four transmission gates and ckp inverter
xp_ckn ckn ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ 2x nmos for equal edges
xn_ckp ckp ckn vss vss sg13_lv_nmos w=0.6u l=0.13u       $ four transmission gates
xp_ckp ckp ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ 2x nmos for equal edges

* MASTER, TRANSPARENT WHILE CKP IS LOW
xn_tm m ckn qb vss sg13_lv_nmos w=0.4u l=0.13u           $ D input, half a cycle to settle
xp_tm m ckp qb vdd sg13_lv_pmos w=0.6u l=0.13u           $ D input, half a cycle to settle
xn_mb mb m vss vss sg13_lv_nmos w=0.5u l=0.13u           $ drives the slave gate
xp_mb mb m vdd vdd sg13_lv_pmos w=1.0u l=0.13u           $ 2x nmos for equal edges
xn_mf mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u          $ keeper, near minimum
xp_mf mf mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u         $ keeper, near minimum
xn_tmf m ckp mf vss sg13_lv_nmos w=0.3u l=0.13u          $ keeper gate, near minimum
xp_tmf m ckn mf vdd sg13_lv_pmos w=0.3u l=0.13u          $ keeper gate, near minimum

* SLAVE, TRANSPARENT WHILE CKP IS HIGH
xn_ts s ckp mb vss sg13_lv_nmos w=0.5u l=0.13u           $ on the clk_sub path, sets clock-to-q
xp_ts s ckn mb vdd sg13_lv_pmos w=0.8u l=0.13u           $ on the clk_sub path, sets clock-to-q
xn_q q s vss vss sg13_lv_nmos w=0.8u l=0.13u             $ drives output inverter, keeper and qb
xp_q q s vdd vdd sg13_lv_pmos w=1.6u l=0.13u             $ 2x nmos for equal edges
xn_sf sf q vss vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper, near minimum
xp_sf sf q vdd vdd sg13_lv_pmos w=0.45u l=0.13u          $ keeper, near minimum
xn_tsf s ckn sf vss sg13_lv_nmos w=0.3u l=0.13u          $ keeper gate, near minimum
xp_tsf s ckp sf vdd sg13_lv_pmos w=0.3u l=0.13u          $ keeper gate, near minimum

* TOGGLE FEEDBACK
xn_qb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u           $ QB back to D, off the timing path
xp_qb qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ QB back to D, off the timing path

* SUB-CLOCK DRIVER
xn_sub clk_sub q vss vss sg13_lv_nmos w=1.0u l=0.13u     $ tree root inverters plus 10 fF wire
xp_sub clk_sub q vdd vdd sg13_lv_pmos w=2.3u l=0.13u     $ trimmed for 50% duty cycle at tt

* MAIN-CLOCK REPLICA PATH
* The main clock goes through copies of the ckn, ckp, slave gate and q stages,
* so clk_main tracks clk_sub over the corners. The replica inverters are half
* size because they carry no transmission-gate load.
xn_r1 r1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u          $ half of ckn, matches its delay
xp_r1 r1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ half of ckn, matches its delay
xn_r2 r2 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u          $ half of ckp, matches its delay
xp_r2 r2 r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ half of ckp, matches its delay
xn_rt rs vdd r2 vss sg13_lv_nmos w=0.5u l=0.13u          $ always-on copy of the slave gate
xp_rt rs vss r2 vdd sg13_lv_pmos w=0.8u l=0.13u          $ always-on copy of the slave gate
xn_rq rq rs vss vss sg13_lv_nmos w=0.8u l=0.13u          $ copy of the q inverter
xp_rq rq rs vdd vdd sg13_lv_pmos w=1.6u l=0.13u          $ copy of the q inverter

* MAIN-CLOCK DRIVER
xn_main clk_main rq vss vss sg13_lv_nmos w=1.0u l=0.13u  $ same as the sub-clock driver
xp_main clk_main rq vdd vdd sg13_lv_pmos w=2.0u l=0.13u  $ 2x nmos, main clock duty is not critical
.ends
