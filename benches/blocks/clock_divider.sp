clock divider testbench with the two sub-clock trees and the main tree, supply ramp start-up

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27

.include cells/clock_divider.spice
.include cells/clock_tree.spice

.param tmain=1.25n tedge=30p tramp=10n
.param cslice=75f cwire=8f clatch=5f cmainwire=5f croot=10f

* LOADS
* Every leaf of both phases carries cslice for a slice clock pin, its wire and a mux select
* gate (its copy on the falling leaves). Leaf 16 has the same load, because the top level's
* leaf dummy draws the charge of a slice pin and its select. cslice is heavier than the pin,
* which draws 46 to 54 fF per edge over the supply with its select (python3 -m
* flashadc.leaf_load), so the leaf edges here are slower than in the converter.

* SUPPLIES
* The divider and each tree have their own sources so each power is seen.
* Every source ramps from 0 while the clock pin already swings the full
* final supply.
vdiv vdd_div 0 pwl(0 0 {tramp} {vsup})
vrise vdd_rise 0 pwl(0 0 {tramp} {vsup})
vfall vdd_fall 0 pwl(0 0 {tramp} {vsup})
vmain vdd_main 0 pwl(0 0 {tramp} {vsup})

* CLOCK PIN, 50 OHM SOURCE
vclk clk_src 0 pulse(0 {vsup} 0.1n {tedge} {tedge} {tmain/2-tedge} {tmain})
rclk clk_src clk 50

xdiv clk clk_main clk_r clk_f vdd_div 0 clock_divider

* TREES WITH ROOT WIRES
cwire_main clk_main 0 {croot}
cwire_r clk_r 0 {croot}
cwire_f clk_f 0 {croot}
xrise clk_r r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vdd_rise 0 clock_tree
xfall clk_f f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 vdd_fall 0 clock_tree
xmain clk_main m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 vdd_main 0 clock_tree scale=0.25

* LEAF LOADS
cr1 r1 0 {cslice+cwire}
xsrn1 0 r1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp1 vdd_rise r1 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr2 r2 0 {cslice+cwire}
xsrn2 0 r2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp2 vdd_rise r2 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr3 r3 0 {cslice+cwire}
xsrn3 0 r3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp3 vdd_rise r3 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr4 r4 0 {cslice+cwire}
xsrn4 0 r4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp4 vdd_rise r4 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr5 r5 0 {cslice+cwire}
xsrn5 0 r5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp5 vdd_rise r5 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr6 r6 0 {cslice+cwire}
xsrn6 0 r6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp6 vdd_rise r6 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr7 r7 0 {cslice+cwire}
xsrn7 0 r7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp7 vdd_rise r7 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr8 r8 0 {cslice+cwire}
xsrn8 0 r8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp8 vdd_rise r8 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr9 r9 0 {cslice+cwire}
xsrn9 0 r9 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp9 vdd_rise r9 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr10 r10 0 {cslice+cwire}
xsrn10 0 r10 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp10 vdd_rise r10 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr11 r11 0 {cslice+cwire}
xsrn11 0 r11 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp11 vdd_rise r11 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr12 r12 0 {cslice+cwire}
xsrn12 0 r12 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp12 vdd_rise r12 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr13 r13 0 {cslice+cwire}
xsrn13 0 r13 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp13 vdd_rise r13 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr14 r14 0 {cslice+cwire}
xsrn14 0 r14 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp14 vdd_rise r14 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr15 r15 0 {cslice+cwire}
xsrn15 0 r15 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp15 vdd_rise r15 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cr16 r16 0 {cslice+cwire}
xsrn16 0 r16 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsrp16 vdd_rise r16 vdd_rise vdd_rise sg13_lv_pmos w=0.8u l=0.13u
cf1 f1 0 {cslice+cwire}
xsfn1 0 f1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp1 vdd_fall f1 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf2 f2 0 {cslice+cwire}
xsfn2 0 f2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp2 vdd_fall f2 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf3 f3 0 {cslice+cwire}
xsfn3 0 f3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp3 vdd_fall f3 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf4 f4 0 {cslice+cwire}
xsfn4 0 f4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp4 vdd_fall f4 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf5 f5 0 {cslice+cwire}
xsfn5 0 f5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp5 vdd_fall f5 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf6 f6 0 {cslice+cwire}
xsfn6 0 f6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp6 vdd_fall f6 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf7 f7 0 {cslice+cwire}
xsfn7 0 f7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp7 vdd_fall f7 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf8 f8 0 {cslice+cwire}
xsfn8 0 f8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp8 vdd_fall f8 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf9 f9 0 {cslice+cwire}
xsfn9 0 f9 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp9 vdd_fall f9 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf10 f10 0 {cslice+cwire}
xsfn10 0 f10 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp10 vdd_fall f10 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf11 f11 0 {cslice+cwire}
xsfn11 0 f11 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp11 vdd_fall f11 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf12 f12 0 {cslice+cwire}
xsfn12 0 f12 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp12 vdd_fall f12 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf13 f13 0 {cslice+cwire}
xsfn13 0 f13 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp13 vdd_fall f13 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf14 f14 0 {cslice+cwire}
xsfn14 0 f14 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp14 vdd_fall f14 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf15 f15 0 {cslice+cwire}
xsfn15 0 f15 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp15 vdd_fall f15 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
cf16 f16 0 {cslice+cwire}
xsfn16 0 f16 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsfp16 vdd_fall f16 vdd_fall vdd_fall sg13_lv_pmos w=0.8u l=0.13u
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

* SWITCH THRESHOLD
* a VTC switch device, read at 50 mV drain bias
vvt_g vt_g 0 0.5
vvt_d vt_d 0 0.05
xvt vt_d vt_g 0 0 sg13_lv_nmos w=2u l=0.13u

.csparam tmain={tmain} tedge={tedge} tramp={tramp}

.options method=gear reltol=1e-4
.tran 2p 30.1n

.control
save clk clk_main clk_r clk_f vdd_div vdiv#branch vrise#branch vfall#branch vmain#branch m1
save r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
save @n.xvt.nsg13_lv_nmos[vth]
run
let vfin = v(vdd_div)[length(v(vdd_div))-1]
let vh = 0.5*vfin
let v10 = 0.1*vfin
let v90 = 0.9*vfin
let vth_vec = @n.xvt.nsg13_lv_nmos[vth]
let vt = vth_vec[length(vth_vec)-1]

* A run that stops early fails the start-up figure.
let t_last = time[length(time)-1]
set sim_end = "$&t_last"

* STEADY STATE, LAST EIGHT MAIN CYCLES
* Every target crossing is searched from its own reference crossing on.
meas tran tc_rise when v(clk)=$&vh rise=1 td=20n
meas tran tc_fall when v(clk)=$&vh fall=1 td=$&tc_rise
meas tran tm_rise when v(clk_main)=$&vh rise=1 td=$&tc_rise
meas tran tm_fall when v(clk_main)=$&vh fall=1 td=$&tc_fall
meas tran tr_rise when v(clk_r)=$&vh rise=1 td=$&tc_rise
meas tran tf_rise when v(clk_f)=$&vh rise=1 td=$&tr_rise
meas tran tl_main when v(m1)=$&vh rise=1 td=$&tm_rise
meas tran tl_rise when v(r1)=$&vh rise=1 td=$&tr_rise
meas tran tl_fall when v(r1)=$&vh fall=1 td=$&tl_rise
meas tran tl_rise2 when v(r1)=$&vh rise=1 td=$&tl_fall
meas tran tl_tr trig v(r1) val=$&v10 rise=1 td=$&tr_rise targ v(r1) val=$&v90 rise=1 td=$&tr_rise
meas tran tl_tf trig v(r1) val=$&v90 fall=1 td=$&tl_rise targ v(r1) val=$&v10 fall=1 td=$&tl_rise
meas tran i_div avg i(vdiv) from=20.1n to=30.1n
meas tran i_rise avg i(vrise) from=20.1n to=30.1n
meas tran i_fall avg i(vfall) from=20.1n to=30.1n
meas tran i_main avg i(vmain) from=20.1n to=30.1n

* PHASES AT THE LEAVES
* The interval runs from a clk_r leaf's rising edge to the clk_f leaf's next rising edge, less one
* main period. The overlap is the time both leaves stay above the switch threshold around either
* phase's rising edge; a negative overlap is a gap.
* Each leaf's rising edges are also given from those of leaf 1.
let intervals = vector(15)
let overlaps = vector(15)
let index = 0
meas tran tr_first when v(r1)=$&vh rise=1 td=25n
meas tran tf_first when v(f1)=$&vh rise=1 td=$&tr_first
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tr when v(r$k)=$&vh rise=1 td=25n
  meas tran tf when v(f$k)=$&vh rise=1 td=$&tr
  let rise_offset = (tr - tr_first)*1e12
  let fall_offset = (tf - tf_first)*1e12
  echo "leaf_rise_offset_ps_$k = $&rise_offset"
  echo "leaf_fall_offset_ps_$k = $&fall_offset"
  meas tran tf_on when v(f$k)=$&vt rise=1 td=$&tr
  meas tran tr_off when v(r$k)=$&vt fall=1 td=$&tr
  meas tran tr_on when v(r$k)=$&vt rise=1 td=$&tf
  meas tran tf_off when v(f$k)=$&vt fall=1 td=$&tf
  let interval = (tf - tr - tmain)*1e12
  let overlap = max(tr_off - tf_on, tf_off - tr_on)*1e12
  let intervals[index] = interval
  let overlaps[index] = overlap
  echo "leaf_interval_ps_$k = $&interval"
  echo "leaf_overlap_ps_$k = $&overlap"
  let index = index + 1
end

* REPORT
let sim_end_ns = 1e9*t_last
echo "sim_end_ns = $&sim_end_ns"
let switch_threshold_v = vt
echo "switch_threshold_v = $&switch_threshold_v"
let phase_interval_worst_ps = intervals[0]
let index = 0
while index lt 15
  if abs(intervals[index]) gt abs(phase_interval_worst_ps)
    let phase_interval_worst_ps = intervals[index]
  end
  let index = index + 1
end
echo "phase_interval_worst_ps = $&phase_interval_worst_ps"
let phase_interval_spread_ps = vecmax(intervals) - vecmin(intervals)
echo "phase_interval_spread_ps = $&phase_interval_spread_ps"
let phase_overlap_worst_ps = vecmax(overlaps)
echo "phase_overlap_worst_ps = $&phase_overlap_worst_ps"
let main_delay_rise_ps = (tm_rise-tc_rise)*1e12
echo "main_delay_rise_ps = $&main_delay_rise_ps"
* clk_r rises on every second main edge, so its delay is taken from the main edge just before it
let phase_delay = tr_rise - tc_rise - tmain*floor((tr_rise - tc_rise)/tmain)
let phase_delay_ps = phase_delay*1e12
echo "phase_delay_ps = $&phase_delay_ps"
let phase_minus_main_delay_ps = (phase_delay - (tm_rise - tc_rise))*1e12
echo "phase_minus_main_delay_ps = $&phase_minus_main_delay_ps"
let root_interval_ps = (tf_rise-tr_rise-tmain)*1e12
echo "root_interval_ps = $&root_interval_ps"
let phase_duty_cycle_pct = 100*(tl_fall-tl_rise)/(tl_rise2-tl_rise)
echo "phase_duty_cycle_pct = $&phase_duty_cycle_pct"
let main_duty_cycle_pct = 100*(tm_fall-tm_rise)/tmain
echo "main_duty_cycle_pct = $&main_duty_cycle_pct"
let leaf_rise_10_90_ps = tl_tr*1e12
echo "leaf_rise_10_90_ps = $&leaf_rise_10_90_ps"
let leaf_fall_10_90_ps = tl_tf*1e12
echo "leaf_fall_10_90_ps = $&leaf_fall_10_90_ps"
let clk_to_main_leaf_ps = (tl_main-tc_rise)*1e12
echo "clk_to_main_leaf_ps = $&clk_to_main_leaf_ps"
let phase_tree_delay_ps = (tl_rise-tr_rise)*1e12
echo "phase_tree_delay_ps = $&phase_tree_delay_ps"
let divider_power_mw = -i_div*vfin*1e3
echo "divider_power_mw = $&divider_power_mw"
let rise_tree_power_mw = -i_rise*vfin*1e3
echo "rise_tree_power_mw = $&rise_tree_power_mw"
let fall_tree_power_mw = -i_fall*vfin*1e3
echo "fall_tree_power_mw = $&fall_tree_power_mw"
let main_tree_power_mw = -i_main*vfin*1e3
echo "main_tree_power_mw = $&main_tree_power_mw"
let clock_total_power_mw = divider_power_mw + rise_tree_power_mw + fall_tree_power_mw + main_tree_power_mw
echo "clock_total_power_mw = $&clock_total_power_mw"

* START-UP
* Both phases are sampled late in every main cycle and compared with half of the
* supply at that moment. A toggle is a change of both from the previous cycle's samples.
* Settled means toggling on every cycle after the last missed toggle, and the
* figure counts main cycles from the supply's 98% point to that edge.
linearize v(clk_r) v(clk_f) v(vdd_div)
let complete = $sim_end ge 30n
let tstep = 2p
let ncycles = floor((30n - 0.1n)/tmain)
let prev_r = 0
let prev_f = 0
let run_length = 0
let first_run = -1
let last_miss = 0
let good = 0
let n = 0
while n lt ncycles
  let idx = floor((0.1n + (n + 0.9)*tmain)/tstep + 0.5)
  let state_r = -1
  let state_f = -1
  let state_r = v(clk_r)[idx] gt 0.5*v(vdd_div)[idx]
  let state_f = v(clk_f)[idx] gt 0.5*v(vdd_div)[idx]
  let good = good + (state_r ge 0)*(state_f ge 0)
  if n gt 0
    if (state_r eq prev_r) or (state_f eq prev_f)
      let run_length = 0
      let last_miss = n
    else
      let run_length = run_length + 1
    end
    if run_length ge 8
      if first_run lt 0
        let first_run = n - 7
      end
    end
  end
  let prev_r = state_r
  let prev_f = state_f
  let n = n + 1
end

* 999 cycles stands for no run of eight toggles, a miss among the last eight
* cycles, a sample that could not be read, or a run that stopped early.
let t98 = 0.98*tramp
let settled = last_miss + 1
if (ncycles - settled lt 8) or (good ne ncycles) or (complete eq 0)
  let cycles = 999
else
  let cycles = ceil((0.1n + settled*tmain - t98)/tmain)
  if cycles lt 0
    let cycles = 0
  end
end
let startup_first_toggle_run_ns = 1e9*(0.1n + first_run*tmain)
if first_run lt 0
  let startup_first_toggle_run_ns = -1
end
echo "startup_first_toggle_run_ns = $&startup_first_toggle_run_ns"
let startup_settled_ns = 1e9*(0.1n + settled*tmain)
echo "startup_settled_ns = $&startup_settled_ns"
let startup_supply_98pct_ns = 1e9*t98
echo "startup_supply_98pct_ns = $&startup_supply_98pct_ns"
echo "startup_cycles = $&cycles"
.endc
.end
