clock tree testbench

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27

.include cells/clock_tree.spice

.param tmain=1.25n tedge=30p
.param cslice=75f cwire=8f clatch=5f cmainwire=5f

* Every sub-clock leaf carries 75 fF for a slice clock pin, 8 fF of wire and a
* mux select gate. The capacitor is heavier than the pin, which draws 46 to 54 fF per edge
* over the supply with its select (python3 -m flashadc.leaf_load). Leaf 16 has the same
* load, because the top level's leaf dummy draws the charge of a slice pin and its select.
* Each main leaf carries a latch (5 fF) plus 5 fF. Wiring inside the tree is not modelled.

* SUPPLIES
vsub vdd_sub 0 {vsup}
vmain vdd_main 0 {vsup}

* ONE SUB-CLOCK PHASE TREE, 400 MHz, SLICE LOADS
vin_sub sub_src 0 pulse(0 {vsup} 0.2n {tedge} {tedge} {tmain-tedge} {2*tmain})
rin_sub sub_src in_sub 50
xsub in_sub s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 vdd_sub 0 clock_tree
cs1 s1 0 {cslice+cwire}
xsn1 0 s1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp1 vdd_sub s1 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs2 s2 0 {cslice+cwire}
xsn2 0 s2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp2 vdd_sub s2 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs3 s3 0 {cslice+cwire}
xsn3 0 s3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp3 vdd_sub s3 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs4 s4 0 {cslice+cwire}
xsn4 0 s4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp4 vdd_sub s4 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs5 s5 0 {cslice+cwire}
xsn5 0 s5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp5 vdd_sub s5 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs6 s6 0 {cslice+cwire}
xsn6 0 s6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp6 vdd_sub s6 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs7 s7 0 {cslice+cwire}
xsn7 0 s7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp7 vdd_sub s7 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs8 s8 0 {cslice+cwire}
xsn8 0 s8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp8 vdd_sub s8 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs9 s9 0 {cslice+cwire}
xsn9 0 s9 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp9 vdd_sub s9 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs10 s10 0 {cslice+cwire}
xsn10 0 s10 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp10 vdd_sub s10 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs11 s11 0 {cslice+cwire}
xsn11 0 s11 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp11 vdd_sub s11 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs12 s12 0 {cslice+cwire}
xsn12 0 s12 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp12 vdd_sub s12 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs13 s13 0 {cslice+cwire}
xsn13 0 s13 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp13 vdd_sub s13 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs14 s14 0 {cslice+cwire}
xsn14 0 s14 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp14 vdd_sub s14 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs15 s15 0 {cslice+cwire}
xsn15 0 s15 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp15 vdd_sub s15 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u
cs16 s16 0 {cslice+cwire}
xsn16 0 s16 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp16 vdd_sub s16 vdd_sub vdd_sub sg13_lv_pmos w=0.8u l=0.13u

* MAIN-CLOCK TREE, 800 MHz, LATCH LOADS
vin_main main_src 0 pulse(0 {vsup} 0.2n {tedge} {tedge} {tmain/2-tedge} {tmain})
rin_main main_src in_main 50
xmain in_main m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 vdd_main 0 clock_tree scale=0.25
cm1 m1 0 {clatch+cmainwire}
cm2 m2 0 {clatch+cmainwire}
cm3 m3 0 {clatch+cmainwire}
cm4 m4 0 {clatch+cmainwire}
cm5 m5 0 {clatch+cmainwire}
cm6 m6 0 {clatch+cmainwire}
cm7 m7 0 {clatch+cmainwire}
cm8 m8 0 {clatch+cmainwire}
cm9 m9 0 {clatch+cmainwire}
cm10 m10 0 {clatch+cmainwire}
cm11 m11 0 {clatch+cmainwire}
cm12 m12 0 {clatch+cmainwire}
cm13 m13 0 {clatch+cmainwire}
cm14 m14 0 {clatch+cmainwire}
cm15 m15 0 {clatch+cmainwire}
cm16 m16 0 {clatch+cmainwire}

.csparam tmain={tmain}
.options method=gear reltol=1e-4
.tran 1p 7.7n

.control
run
let vh = 0.5*v(vdd_sub)[0]
let v10 = 0.1*v(vdd_sub)[0]
let v90 = 0.9*v(vdd_sub)[0]

* SUB-CLOCK LEAF
meas tran sd_rise trig v(in_sub) val=$&vh rise=2 targ v(s1) val=$&vh rise=2
meas tran sd_fall trig v(in_sub) val=$&vh fall=2 targ v(s1) val=$&vh fall=2
meas tran s_tr trig v(s1) val=$&v10 rise=2 targ v(s1) val=$&v90 rise=2
meas tran s_tf trig v(s1) val=$&v90 fall=2 targ v(s1) val=$&v10 fall=2
meas tran s_high trig v(s1) val=$&vh rise=2 targ v(s1) val=$&vh fall=2
meas tran s_per trig v(s1) val=$&vh rise=2 targ v(s1) val=$&vh rise=3
meas tran i_sub avg i(vsub) from=2.2n to=7.2n

* MAIN-CLOCK LEAF
meas tran md_rise trig v(in_main) val=$&vh rise=4 targ v(m1) val=$&vh rise=4
meas tran md_fall trig v(in_main) val=$&vh fall=4 targ v(m1) val=$&vh fall=4
meas tran m_tr trig v(m1) val=$&v10 rise=4 targ v(m1) val=$&v90 rise=4
meas tran m_tf trig v(m1) val=$&v90 fall=4 targ v(m1) val=$&v10 fall=4
meas tran m_high trig v(m1) val=$&vh rise=4 targ v(m1) val=$&vh fall=4
meas tran i_main avg i(vmain) from=2.2n to=7.2n

* REPORT
let sim_end_ns = 1e9*time[length(time)-1]
echo "sim_end_ns = $&sim_end_ns"
let sub_delay_rise_ps = sd_rise*1e12
echo "sub_delay_rise_ps = $&sub_delay_rise_ps"
let sub_delay_fall_ps = sd_fall*1e12
echo "sub_delay_fall_ps = $&sub_delay_fall_ps"
let sub_rise_fall_diff_ps = (sd_rise-sd_fall)*1e12
echo "sub_rise_fall_diff_ps = $&sub_rise_fall_diff_ps"
let sub_leaf_rise_10_90_ps = s_tr*1e12
echo "sub_leaf_rise_10_90_ps = $&sub_leaf_rise_10_90_ps"
let sub_leaf_fall_10_90_ps = s_tf*1e12
echo "sub_leaf_fall_10_90_ps = $&sub_leaf_fall_10_90_ps"
let sub_duty_cycle_pct = 100*s_high/s_per
echo "sub_duty_cycle_pct = $&sub_duty_cycle_pct"
let sub_tree_power_mw = -i_sub*v(vdd_sub)[0]*1e3
echo "sub_tree_power_mw = $&sub_tree_power_mw"
let main_delay_rise_ps = md_rise*1e12
echo "main_delay_rise_ps = $&main_delay_rise_ps"
let main_delay_fall_ps = md_fall*1e12
echo "main_delay_fall_ps = $&main_delay_fall_ps"
let main_rise_fall_diff_ps = (md_rise-md_fall)*1e12
echo "main_rise_fall_diff_ps = $&main_rise_fall_diff_ps"
let main_leaf_rise_10_90_ps = m_tr*1e12
echo "main_leaf_rise_10_90_ps = $&main_leaf_rise_10_90_ps"
let main_leaf_fall_10_90_ps = m_tf*1e12
echo "main_leaf_fall_10_90_ps = $&main_leaf_fall_10_90_ps"
let main_duty_cycle_pct = 100*m_high/tmain
echo "main_duty_cycle_pct = $&main_duty_cycle_pct"
let main_tree_power_mw = -i_main*v(vdd_main)[0]*1e3
echo "main_tree_power_mw = $&main_tree_power_mw"
.endc
.end
