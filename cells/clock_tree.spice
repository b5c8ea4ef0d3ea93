.subckt clock_tree in out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 out_16 vdd vss scale=1

* The main tree drives retiming latches of a few fF, so the top level scales its widths down.

* LEVEL 1
xn1_1 n1_1 in vss vss sg13_lv_nmos w={2.4u*scale} l=0.26u ng=2         $ rising leaf edge, long for area, same drive as short
xp1_1 n1_1 in vdd vdd sg13_lv_pmos w={5.0u*scale} l=0.13u ng=2         $ strong reset, this phase falls first
xn1_2 n1_2 in vss vss sg13_lv_nmos w={2.4u*scale} l=0.26u ng=2         $ rising leaf edge, long for area, same drive as short
xp1_2 n1_2 in vdd vdd sg13_lv_pmos w={5.0u*scale} l=0.13u ng=2         $ strong reset, this phase falls first

* LEVEL 2
xn2_1 n2_1 n1_1 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xp2_1 n2_1 n1_1 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.2u ng=2        $ rising leaf edge, long against length error
xn2_2 n2_2 n1_1 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xp2_2 n2_2 n1_1 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.2u ng=2        $ rising leaf edge, long against length error
xn2_3 n2_3 n1_2 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xp2_3 n2_3 n1_2 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.2u ng=2        $ rising leaf edge, long against length error
xn2_4 n2_4 n1_2 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xp2_4 n2_4 n1_2 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.2u ng=2        $ rising leaf edge, long against length error

* LEVEL 3
xn3_1 n3_1 n2_1 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_1 n3_1 n2_1 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_2 n3_2 n2_1 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_2 n3_2 n2_1 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_3 n3_3 n2_2 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_3 n3_3 n2_2 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_4 n3_4 n2_2 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_4 n3_4 n2_2 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_5 n3_5 n2_3 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_5 n3_5 n2_3 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_6 n3_6 n2_3 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_6 n3_6 n2_3 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_7 n3_7 n2_4 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_7 n3_7 n2_4 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first
xn3_8 n3_8 n2_4 vss vss sg13_lv_nmos w={3.6u*scale} l=0.35u ng=2       $ rising leaf edge, long for area, fast fall into level 4
xp3_8 n3_8 n2_4 vdd vdd sg13_lv_pmos w={6.0u*scale} l=0.13u ng=2       $ strong reset, this phase falls first

* LEVEL 4
xn4_1 out_1 n3_1 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_1 out_1 n3_1 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_2 out_2 n3_1 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_2 out_2 n3_1 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_3 out_3 n3_2 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_3 out_3 n3_2 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_4 out_4 n3_2 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_4 out_4 n3_2 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_5 out_5 n3_3 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_5 out_5 n3_3 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_6 out_6 n3_3 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_6 out_6 n3_3 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_7 out_7 n3_4 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_7 out_7 n3_4 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_8 out_8 n3_4 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_8 out_8 n3_4 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_9 out_9 n3_5 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2      $ strong reset, leaf falls before the other phase rises
xp4_9 out_9 n3_5 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2      $ leaf rise, long against length error, edge held
xn4_10 out_10 n3_5 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_10 out_10 n3_5 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_11 out_11 n3_6 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_11 out_11 n3_6 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_12 out_12 n3_6 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_12 out_12 n3_6 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_13 out_13 n3_7 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_13 out_13 n3_7 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_14 out_14 n3_7 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_14 out_14 n3_7 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_15 out_15 n3_8 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_15 out_15 n3_8 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
xn4_16 out_16 n3_8 vss vss sg13_lv_nmos w={3.0u*scale} l=0.13u ng=2    $ strong reset, leaf falls before the other phase rises
xp4_16 out_16 n3_8 vdd vdd sg13_lv_pmos w={8.0u*scale} l=0.18u ng=2    $ leaf rise, long against length error, edge held
.ends
