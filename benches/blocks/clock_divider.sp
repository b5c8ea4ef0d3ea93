clock divider testbench with both clock trees, supply ramp start-up

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27

.include cells/clock_divider.spice
.include cells/clock_tree.spice

.param tmain=1.25n tedge=30p tramp=10n
.param cslice=30f cwire=5f clatch=5f croot=10f

* SUPPLIES
* The divider and the two trees have their own sources so each power is seen.
* Every source ramps from 0 while the clock pin already swings the full
* final supply.
vdiv vdd_div 0 pwl(0 0 {tramp} {vsup})
vsub vdd_sub 0 pwl(0 0 {tramp} {vsup})
vmain vdd_main 0 pwl(0 0 {tramp} {vsup})

* CLOCK PIN, 50 OHM SOURCE
vclk clk_src 0 pulse(0 {vsup} 0.1n {tedge} {tedge} {tmain/2-tedge} {tmain})
rclk clk_src clk 50

xdiv clk clk_main clk_sub vdd_div 0 clock_divider

* TREES WITH ROOT WIRES AND LEAF LOADS
cwire_main clk_main 0 {croot}
cwire_sub clk_sub 0 {croot}
xsub clk_sub s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 vdd_sub 0 clock_tree
xmain clk_main m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 vdd_main 0 clock_tree
cs1 s1 0 {cslice+cwire}
cs2 s2 0 {cslice+cwire}
cs3 s3 0 {cslice+cwire}
cs4 s4 0 {cslice+cwire}
cs5 s5 0 {cslice+cwire}
cs6 s6 0 {cslice+cwire}
cs7 s7 0 {cslice+cwire}
cs8 s8 0 {cslice+cwire}
cs9 s9 0 {cslice+cwire}
cs10 s10 0 {cslice+cwire}
cs11 s11 0 {cslice+cwire}
cs12 s12 0 {cslice+cwire}
cs13 s13 0 {cslice+cwire}
cs14 s14 0 {cslice+cwire}
cs15 s15 0 {cslice+cwire}
cs16 s16 0 {cslice+cwire}
cm1 m1 0 {clatch+cwire}
cm2 m2 0 {clatch+cwire}
cm3 m3 0 {clatch+cwire}
cm4 m4 0 {clatch+cwire}
cm5 m5 0 {clatch+cwire}
cm6 m6 0 {clatch+cwire}
cm7 m7 0 {clatch+cwire}
cm8 m8 0 {clatch+cwire}
cm9 m9 0 {clatch+cwire}
cm10 m10 0 {clatch+cwire}
cm11 m11 0 {clatch+cwire}
cm12 m12 0 {clatch+cwire}
cm13 m13 0 {clatch+cwire}
cm14 m14 0 {clatch+cwire}
cm15 m15 0 {clatch+cwire}
cm16 m16 0 {clatch+cwire}

.csparam tmain={tmain} tedge={tedge} tramp={tramp}

.options method=gear reltol=1e-4
.tran 2p 30.1n

.control
run
let vfin = v(vdd_div)[length(v(vdd_div))-1]
let vh = 0.5*vfin
let v10 = 0.1*vfin
let v90 = 0.9*vfin

* A run that stops early fails the start-up figure.
let t_last = time[length(time)-1]
set sim_end = "$&t_last"

* STEADY STATE, LAST EIGHT MAIN CYCLES
* Every target crossing is searched from its own reference crossing on.
meas tran tc_rise when v(clk)=$&vh rise=1 td=20n
meas tran tc_fall when v(clk)=$&vh fall=1 td=$&tc_rise
meas tran tm_rise when v(clk_main)=$&vh rise=1 td=$&tc_rise
meas tran tm_fall when v(clk_main)=$&vh fall=1 td=$&tc_fall
meas tran ts_rise when v(clk_sub)=$&vh rise=1 td=$&tc_rise
meas tran ts_fall when v(clk_sub)=$&vh fall=1 td=$&ts_rise
meas tran ts_rise2 when v(clk_sub)=$&vh rise=1 td=$&ts_fall
meas tran tl_main when v(m1)=$&vh rise=1 td=$&tm_rise
meas tran tl_sub_rise when v(s1)=$&vh rise=1 td=$&ts_rise
meas tran tl_sub_fall when v(s1)=$&vh fall=1 td=$&ts_fall
meas tran tm_tr trig v(clk_main) val=$&v10 rise=1 td=$&tc_rise targ v(clk_main) val=$&v90 rise=1 td=$&tc_rise
meas tran tm_tf trig v(clk_main) val=$&v90 fall=1 td=$&tc_fall targ v(clk_main) val=$&v10 fall=1 td=$&tc_fall
meas tran ts_tr trig v(clk_sub) val=$&v10 rise=1 td=$&tc_rise targ v(clk_sub) val=$&v90 rise=1 td=$&tc_rise
meas tran ts_tf trig v(clk_sub) val=$&v90 fall=1 td=$&ts_rise targ v(clk_sub) val=$&v10 fall=1 td=$&ts_rise
meas tran i_div avg i(vdiv) from=20.1n to=30.1n
meas tran i_sub avg i(vsub) from=20.1n to=30.1n
meas tran i_main avg i(vmain) from=20.1n to=30.1n

* clk_sub edges against the clk rising edge just before each of them
let dsr = ts_rise - tc_rise - tmain*floor((ts_rise - tc_rise)/tmain)
let dsf = ts_fall - tc_rise - tmain*floor((ts_fall - tc_rise)/tmain)
let per_sub = ts_rise2 - ts_rise
let fhigh = ts_fall - ts_rise

* REPORT
let sim_end_ns = 1e9*t_last
echo "sim_end_ns = $&sim_end_ns"
let main_delay_rise_ps = (tm_rise-tc_rise)*1e12
echo "main_delay_rise_ps = $&main_delay_rise_ps"
let main_delay_fall_ps = (tm_fall-tc_fall)*1e12
echo "main_delay_fall_ps = $&main_delay_fall_ps"
let sub_delay_rise_ps = dsr*1e12
echo "sub_delay_rise_ps = $&sub_delay_rise_ps"
let sub_delay_fall_ps = dsf*1e12
echo "sub_delay_fall_ps = $&sub_delay_fall_ps"
let sub_minus_main_delay_ps = (0.5*(dsr+dsf) - (tm_rise-tc_rise))*1e12
echo "sub_minus_main_delay_ps = $&sub_minus_main_delay_ps"
let sub_duty_cycle_pct = 100*fhigh/per_sub
echo "sub_duty_cycle_pct = $&sub_duty_cycle_pct"
let sub_duty_error_ps = (fhigh - 0.5*per_sub)*1e12
echo "sub_duty_error_ps = $&sub_duty_error_ps"
let main_duty_cycle_pct = 100*(tm_fall-tm_rise)/tmain
echo "main_duty_cycle_pct = $&main_duty_cycle_pct"
let main_rise_10_90_ps = tm_tr*1e12
echo "main_rise_10_90_ps = $&main_rise_10_90_ps"
let main_fall_10_90_ps = tm_tf*1e12
echo "main_fall_10_90_ps = $&main_fall_10_90_ps"
let sub_rise_10_90_ps = ts_tr*1e12
echo "sub_rise_10_90_ps = $&sub_rise_10_90_ps"
let sub_fall_10_90_ps = ts_tf*1e12
echo "sub_fall_10_90_ps = $&sub_fall_10_90_ps"
let clk_to_main_leaf_ps = (tl_main-tc_rise)*1e12
echo "clk_to_main_leaf_ps = $&clk_to_main_leaf_ps"
let sub_tree_delay_rise_ps = (tl_sub_rise-ts_rise)*1e12
echo "sub_tree_delay_rise_ps = $&sub_tree_delay_rise_ps"
let sub_tree_delay_fall_ps = (tl_sub_fall-ts_fall)*1e12
echo "sub_tree_delay_fall_ps = $&sub_tree_delay_fall_ps"
let divider_power_mw = -i_div*vfin*1e3
echo "divider_power_mw = $&divider_power_mw"
let sub_tree_power_mw = -i_sub*vfin*1e3
echo "sub_tree_power_mw = $&sub_tree_power_mw"
let main_tree_power_mw = -i_main*vfin*1e3
echo "main_tree_power_mw = $&main_tree_power_mw"
let clock_total_power_mw = divider_power_mw + sub_tree_power_mw + main_tree_power_mw
echo "clock_total_power_mw = $&clock_total_power_mw"

* START-UP
* clk_sub is sampled late in every main cycle and compared with half of the
* supply at that moment. A toggle is a change from the previous cycle's sample.
* Settled means toggling on every cycle after the last missed toggle, and the
* figure counts main cycles from the supply's 98% point to that edge.
linearize v(clk_sub) v(vdd_div)
let complete = $sim_end ge 30n
let tstep = 2p
let ncycles = floor((30n - 0.1n)/tmain)
let prev = 0
let run_length = 0
let first_run = -1
let last_miss = 0
let good = 0
let n = 0
while n lt ncycles
  let idx = floor((0.1n + (n + 0.9)*tmain)/tstep + 0.5)
  let state = -1
  let state = v(clk_sub)[idx] gt 0.5*v(vdd_div)[idx]
  let good = good + (state ge 0)
  if n gt 0
    if state eq prev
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
  let prev = state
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
