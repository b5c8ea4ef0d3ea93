.subckt clock_divider clk clk_main clk_r clk_f vdd vss

* INPUT BUFFER
xn_in1 clk_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u     $ small load on the 50 ohm pin
xp_in1 clk_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ 2x nmos for equal edges
xn_in2 ck clk_b vss vss sg13_lv_nmos w=1.0u l=0.13u      $ drives flop clocks and replica path
xp_in2 ck clk_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u      $ 2x nmos for equal edges

* FLOP CLOCKS
xn_ckn ckn ck vss vss sg13_lv_nmos w=1.2u l=0.13u        $ six transmission gates and ckp inverter
xp_ckn ckn ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u        $ 2x nmos for equal edges
xn_ckp ckp ckn vss vss sg13_lv_nmos w=1.2u l=0.13u       $ six transmission gates and the dummy
xp_ckp ckp ckn vdd vdd sg13_lv_pmos w=2.4u l=0.13u       $ 2x nmos for equal edges

* MASTER, TRANSPARENT WHILE CKP IS LOW
* D comes from the s keeper's inverter, which carries QB off the phase path. Through the
* keeper gate mq also charges m while the slave gates pass, so mb carries a dummy of
* m's load and the two slave gates draw from equal sources.
xn_tm m ckn sf vss sg13_lv_nmos w=0.4u l=0.13u           $ D input, half a cycle to settle
xp_tm m ckp sf vdd sg13_lv_pmos w=0.6u l=0.13u           $ D input, half a cycle to settle
xn_mb mb m vss vss sg13_lv_nmos w=1.5u l=0.13u           $ charge source for s through the slave gate
xp_mb mb m vdd vdd sg13_lv_pmos w=3.0u l=0.13u           $ charges s, so s rises fast into q
xn_mbd mbd mb vss vss sg13_lv_nmos w=1.5u l=0.13u        $ dummy, the load that m puts on mq
xp_mbd mbd mb vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ dummy, the load that m puts on mq
xn_mq mq mb vss vss sg13_lv_nmos w=1.5u l=0.13u          $ same as mb, drives the clk_f slave gate
xp_mq mq mb vdd vdd sg13_lv_pmos w=3.0u l=0.13u          $ same as mb
xn_tmk m ckp mq vss sg13_lv_nmos w=0.3u l=0.13u          $ keeper gate, near minimum
xp_tmk m ckn mq vdd sg13_lv_pmos w=0.3u l=0.13u          $ keeper gate, near minimum

* SLAVE, TRANSPARENT WHILE CKP IS HIGH, ONE HALF PER PHASE
xn_ts s ckp mb vss sg13_lv_nmos w=1.2u l=0.13u           $ passes the early part of the s rise
xp_ts s ckn mb vdd sg13_lv_pmos w=2.4u l=0.13u           $ carries the s rise that starts clk_r
xn_tsb sb ckp mq vss sg13_lv_nmos w=1.2u l=0.13u         $ same as the clk_r half
xp_tsb sb ckn mq vdd sg13_lv_pmos w=2.8u l=0.13u         $ wider than ts, evens the two phases
xn_q q s vss vss sg13_lv_nmos w=3.0u l=0.5u              $ starts the clk_r rise, long for area
xp_q q s vdd vdd sg13_lv_pmos w=5.0u l=0.13u             $ strong reset, clk_r falls first
xn_qb qb sb vss vss sg13_lv_nmos w=3.0u l=0.5u           $ same as q
xp_qb qb sb vdd vdd sg13_lv_pmos w=5.0u l=0.13u          $ same as q

* SLAVE KEEPERS
xn_sf sf q vss vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper and D, near minimum
xp_sf sf q vdd vdd sg13_lv_pmos w=0.45u l=0.13u          $ keeper and D, near minimum
xn_tsf s ckn sf vss sg13_lv_nmos w=0.3u l=0.13u          $ keeper gate, near minimum
xp_tsf s ckp sf vdd sg13_lv_pmos w=0.3u l=0.13u          $ keeper gate, near minimum
xn_sbf sbf qb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ same as the s keeper
xp_sbf sbf qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u       $ same as the s keeper
xn_tsbf sb ckn sbf vss sg13_lv_nmos w=0.3u l=0.13u       $ same as the s keeper gate
xp_tsbf sb ckp sbf vdd sg13_lv_pmos w=0.3u l=0.13u       $ same as the s keeper gate

* D LOAD DUMMY
xn_td qd ckn sbf vss sg13_lv_nmos w=0.4u l=0.13u         $ copy of the D gate on the other keeper
xp_td qd ckp sbf vdd sg13_lv_pmos w=0.6u l=0.13u         $ copy of the D gate on the other keeper

* PHASE DRIVERS
* The resetting devices of q and the drivers are strong, so each phase falls before the
* other rises at the leaves, and the rising edge can be sized for matching alone.
xn_r clk_r q vss vss sg13_lv_nmos w=5.0u l=0.13u         $ strong reset, clk_r falls before clk_f rises
xp_r clk_r q vdd vdd sg13_lv_pmos w=7.0u l=0.26u         $ rising edge, long against length error and slow enough for the gap
xn_f clk_f qb vss vss sg13_lv_nmos w=5.0u l=0.13u        $ same as the clk_r driver
xp_f clk_f qb vdd vdd sg13_lv_pmos w=7.0u l=0.26u        $ same as the clk_r driver

* MAIN-CLOCK REPLICA PATH
* The main clock goes through copies of the ckn, ckp, slave gate and q stages,
* so clk_main tracks the phases over the corners. The replica clock inverters are half
* size because they carry no transmission-gate load.
xn_r1 r1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u          $ half of ckn, matches its delay
xp_r1 r1 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ half of ckn, matches its delay
xn_r2 r2 r1 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ half of ckp, matches its delay
xp_r2 r2 r1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ half of ckp, matches its delay
xn_rt rs vdd r2 vss sg13_lv_nmos w=1.2u l=0.13u          $ always-on copy of the slave gate
xp_rt rs vss r2 vdd sg13_lv_pmos w=2.4u l=0.13u          $ always-on copy of the slave gate
xn_rq rq rs vss vss sg13_lv_nmos w=3.0u l=0.5u           $ copy of the q inverter
xp_rq rq rs vdd vdd sg13_lv_pmos w=5.0u l=0.13u          $ copy of the q inverter

* MAIN-CLOCK DRIVER
xn_main clk_main rq vss vss sg13_lv_nmos w=5.0u l=0.13u  $ copy of the phase drivers
xp_main clk_main rq vdd vdd sg13_lv_pmos w=7.0u l=0.26u  $ copy of the phase drivers
.ends
