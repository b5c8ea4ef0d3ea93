.subckt stage in out clk vdd vss wn=1u
* pull-down through a clocked switch
xn out in mid vss sg13_lv_nmos w={wn} l=0.2u
xs mid clk vss vss sg13_lv_nmos w=2u l=0.13u m=2   $ doubled switch
xp out in vdd vdd sg13_lv_pmos w={2*wn} l=0.2u
.ends

.subckt top a b clk qa qb vdd vss
xa a qa clk vdd vss stage wn=0.5u
xb b qb clk vdd vss stage
c1 qa vss 1f
xk qb vss cap_cmim w=1u l=1u
* load on qa only
xd spare qa vdd vdd sg13_lv_pmos
+ w=0.3u
.ends top
