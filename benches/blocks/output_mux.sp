output mux and retiming latch testbench

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27

.include cells/output_mux.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tmain=1.25n tedge=40p tstart=0.2n tdata=0.4n cwire=3f

* SUPPLIES
* The mux has its own source so its power is seen apart from the load cell.
vmux vdd_mux 0 {vsup}
vload vdd_load 0 {vsup}

* STIMULUS
* clk and select are leaf clocks. select rises 15 ps after clk, the skew
* between the sub- and main-clock leaves. Each comparator output changes
* tdata after the sub-clock edge that starts its own conversion, while the
* mux shows the other one. Normal operation runs to 20 ns, then cal_rise is
* asserted to 30 ns, then cal_fall to the end.
vclk clk 0 pulse(0 {vsup} {tstart} {tedge} {tedge} {tmain/2-tedge} {tmain})
vsel select 0 pulse(0 {vsup} {tstart+15p} {tedge} {tedge} {tmain-tedge} {2*tmain})
vqr q_rise 0 pulse(0 {vsup} {tstart+tdata} {tedge} {tedge} {2*tmain-tedge} {4*tmain})
vqf q_fall 0 pulse(0 {vsup} {tstart+tmain+tdata} {tedge} {tedge} {2*tmain-tedge} {6*tmain})
vcr cal_rise 0 pwl(0 0 20.1n 0 20.14n {vsup} 30.1n {vsup} 30.14n 0)
vcf cal_fall 0 pwl(0 0 30.1n 0 30.14n {vsup})

xmux q_rise q_fall select clk cal_rise cal_fall d vdd_mux 0 output_mux
xload dout d vdd_load 0 sg13g2_buf_1
cwire d 0 {cwire}
cout dout 0 2f

.csparam tmain={tmain} tstart={tstart} vsup={vsup}
.options method=gear reltol=1e-4
.tran 1p 40.2n

.control
run
let vh = 0.5*v(vdd_mux)[0]
let v10 = 0.1*v(vdd_mux)[0]
let v90 = 0.9*v(vdd_mux)[0]

* A run that stops early fails every function check.
let t_last = time[length(time)-1]
set sim_end = "$&t_last"

* TIMING
meas tran tc_rise when v(clk)=$&vh rise=1 td=5n
meas tran td_rise when v(d)=$&vh rise=1 td=$&tc_rise
meas tran td_fall when v(d)=$&vh fall=1 td=$&tc_rise
meas tran d_tr trig v(d) val=$&v10 rise=1 td=5n targ v(d) val=$&v90 rise=1 td=5n
meas tran d_tf trig v(d) val=$&v90 fall=1 td=5n targ v(d) val=$&v10 fall=1 td=5n
let t_end = tstart + 16*tmain
meas tran i_mux avg i(vmux) from=$&tstart to=$&t_end

* REPORT
let sim_end_ns = 1e9*t_last
echo "sim_end_ns = $&sim_end_ns"
let clk_to_d_rise_ps = (td_rise - tc_rise - tmain*floor((td_rise - tc_rise)/tmain))*1e12
echo "clk_to_d_rise_ps = $&clk_to_d_rise_ps"
let clk_to_d_fall_ps = (td_fall - tc_rise - tmain*floor((td_fall - tc_rise)/tmain))*1e12
echo "clk_to_d_fall_ps = $&clk_to_d_fall_ps"
let d_rise_10_90_ps = d_tr*1e12
echo "d_rise_10_90_ps = $&d_rise_10_90_ps"
let d_fall_10_90_ps = d_tf*1e12
echo "d_fall_10_90_ps = $&d_fall_10_90_ps"
let p = -i_mux*v(vdd_mux)[0]
let mux_power_uw = p*1e6
echo "mux_power_uw = $&mux_power_uw"
let fifteen_mux_power_mw = 15*p*1e3
echo "fifteen_mux_power_mw = $&fifteen_mux_power_mw"
* FUNCTION
* d is read twice while clk is low, 0.2 ns and 0.55 ns after the falling
* edge, and both must equal the selected input as it was at that edge.
* A read that cannot be evaluated counts as an error.
linearize v(d) v(clk) v(select) v(q_rise) v(q_fall) v(cal_rise) v(cal_fall)
let complete = $sim_end ge 40.1n
let tstep = 1p
let vth = 0.5*vsup
let ncycles = floor((40n - tstart)/tmain)
let checked = 2*(ncycles - 1)
let passed = 0
let n = 1
while n lt ncycles
  let tf = tstart + n*tmain + 0.5*tmain + 20p
  let i0 = floor(tf/tstep + 0.5)
  let i1 = floor((tf + 0.2n)/tstep + 0.5)
  let i2 = floor((tf + 0.55n)/tstep + 0.5)
  let want = -1
  let got1 = -2
  let got2 = -2
  let sel = v(select)[i0] gt vth
  let cr = v(cal_rise)[i0] gt vth
  let cf = v(cal_fall)[i0] gt vth
  let pick = cf or (sel and not cr)
  if pick
    let want = v(q_fall)[i0] gt vth
  else
    let want = v(q_rise)[i0] gt vth
  end
  let got1 = v(d)[i1] gt vth
  let got2 = v(d)[i2] gt vth
  let passed = passed + (got1 eq want) + (got2 eq want)
  let n = n + 1
end
let errors = checked - passed*complete

echo "function_checks = $&checked"
echo "function_errors = $&errors"
.endc
.end
