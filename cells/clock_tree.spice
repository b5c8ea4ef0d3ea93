.subckt clock_tree in out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 out_16 vdd vss

* LEVEL 1
xn1_1 n1_1 in vss vss sg13_lv_nmos w=0.3u l=0.13u          $ small, the divider drives two of these
xp1_1 n1_1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ 2x nmos for equal edges
xn1_2 n1_2 in vss vss sg13_lv_nmos w=0.3u l=0.13u          $ small, the divider drives two of these
xp1_2 n1_2 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ 2x nmos for equal edges

* LEVEL 2
xn2_1 n2_1 n1_1 vss vss sg13_lv_nmos w=0.7u l=0.13u        $ drives two level-3 inputs
xp2_1 n2_1 n1_1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u        $ short of 2x, trims rise-fall delay
xn2_2 n2_2 n1_1 vss vss sg13_lv_nmos w=0.7u l=0.13u        $ drives two level-3 inputs
xp2_2 n2_2 n1_1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u        $ short of 2x, trims rise-fall delay
xn2_3 n2_3 n1_2 vss vss sg13_lv_nmos w=0.7u l=0.13u        $ drives two level-3 inputs
xp2_3 n2_3 n1_2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u        $ short of 2x, trims rise-fall delay
xn2_4 n2_4 n1_2 vss vss sg13_lv_nmos w=0.7u l=0.13u        $ drives two level-3 inputs
xp2_4 n2_4 n1_2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u        $ short of 2x, trims rise-fall delay

* LEVEL 3
xn3_1 n3_1 n2_1 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_1 n3_1 n2_1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_2 n3_2 n2_1 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_2 n3_2 n2_1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_3 n3_3 n2_2 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_3 n3_3 n2_2 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_4 n3_4 n2_2 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_4 n3_4 n2_2 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_5 n3_5 n2_3 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_5 n3_5 n2_3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_6 n3_6 n2_3 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_6 n3_6 n2_3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_7 n3_7 n2_4 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_7 n3_7 n2_4 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay
xn3_8 n3_8 n2_4 vss vss sg13_lv_nmos w=1.4u l=0.13u        $ strong, sharpens the leaf input edge
xp3_8 n3_8 n2_4 vdd vdd sg13_lv_pmos w=3.0u l=0.13u        $ over 2x, trims rise-fall delay

* LEVEL 4
xn4_1 out_1 n3_1 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_1 out_1 n3_1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_2 out_2 n3_1 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_2 out_2 n3_1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_3 out_3 n3_2 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_3 out_3 n3_2 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_4 out_4 n3_2 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_4 out_4 n3_2 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_5 out_5 n3_3 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_5 out_5 n3_3 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_6 out_6 n3_3 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_6 out_6 n3_3 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_7 out_7 n3_4 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_7 out_7 n3_4 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_8 out_8 n3_4 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_8 out_8 n3_4 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_9 out_9 n3_5 vss vss sg13_lv_nmos w=2.1u l=0.13u       $ 35 fF leaf load, held to the power budget
xp4_9 out_9 n3_5 vdd vdd sg13_lv_pmos w=4.9u l=0.13u       $ 2.3x nmos, leaf rise edge equals fall
xn4_10 out_10 n3_5 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_10 out_10 n3_5 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_11 out_11 n3_6 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_11 out_11 n3_6 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_12 out_12 n3_6 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_12 out_12 n3_6 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_13 out_13 n3_7 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_13 out_13 n3_7 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_14 out_14 n3_7 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_14 out_14 n3_7 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_15 out_15 n3_8 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_15 out_15 n3_8 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
xn4_16 out_16 n3_8 vss vss sg13_lv_nmos w=2.1u l=0.13u     $ 35 fF leaf load, held to the power budget
xp4_16 out_16 n3_8 vdd vdd sg13_lv_pmos w=4.9u l=0.13u     $ 2.3x nmos, leaf rise edge equals fall
.ends
