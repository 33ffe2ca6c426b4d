* OKALO mode toggle under the control logic

* The control logic runs in Icarus Verilog beside the transistors. The
* radio enables the oscillator in high-performance mode, asks for
* low-power mode at 700 ns and for high-performance mode again at 1300 ns.
* Each change holds fs again through the logic's own sequence.
.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/oscillator.spice

* Radio side
* 32 MHz reference, reset, requests and the target count of 2.44 GHz
* (610, one count is 4 MHz) as logic levels
vclk clk_a 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
vrst rst_a 0 pwl(0 0 40n 0 40.2n {vdd})
venr enable_a 0 pwl(0 0 60n 0 60.2n {vdd})
vmoder mode_a 0 pwl(0 {vdd} 700n {vdd} 700.2n 0 1300n 0 1300.2n {vdd})
vhigh high_a 0 {vdd}
vlow low_a 0 0
vhalf half_a 0 {vdd/2}

* Logic inputs
* The prescaler's first latch is read differentially
aradio [clk_a rst_a enable_a mode_a] [clk rst_n enable_req mode_req] radio_bridge
.model radio_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
atarget [high_a low_a low_a high_a high_a low_a low_a low_a high_a low_a] [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] radio_bridge
alatch [%vd divp divn] [div2] latch_bridge
.model latch_bridge adc_bridge in_low=0 in_high=0

* Control logic
actrl [clk rst_n enable_req mode_req t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 div2]
+ [en_d mode_d fs_d b2_d b1_d b0_d hold_d ready_d] okalo_ctrl
.model okalo_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/okalo_ctrl_cosim"]

* Logic outputs
* Standard-cell edges of about 100 ps, into every CMOS pin through 1 kOhm
aout [en_d mode_d fs_d b2_d b1_d b0_d hold_d ready_d] [en_o mode_o fs_o b2_o b1_o b0_o hold_o ready_o] pin_bridge
.model pin_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ren en_o en 1k
rmode mode_o mode 1k
rfs fs_o fs 1k
rb2 b2_o b2 1k
rb1 b1_o b1 1k
rb0 b0_o b0 1k
rhold hold_o 0 100k
rready ready_o 0 100k

* Start
* A small differential kick once the tail is on, in place of the tank's noise
ikick xdut.tp xdut.tn pulse(0 0.2m 120n 20p 20p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) i(vsup) v(en) v(mode) v(fs) v(b2) v(b1) v(b0) v(half_a)
tran 4p 1900n 0 4p

* Find the mode changes and the fast-settle holds at the pins
meas tran en_rise when v(en)=v(half_a) rise=1
meas tran mode_fall when v(mode)=v(half_a) fall=1
meas tran mode_rise when v(mode)=v(half_a) rise=1 td=mode_fall
meas tran fs_low_rise when v(fs)=v(half_a) rise=1 td=mode_fall
meas tran fs_low_fall when v(fs)=v(half_a) fall=1 td=mode_fall
meas tran fs_high_rise when v(fs)=v(half_a) rise=1 td=mode_rise
meas tran fs_high_fall when v(fs)=v(half_a) fall=1 td=mode_rise
let fs_low_ns = (fs_low_fall - mode_fall)*1e9
let fs_high_ns = (fs_high_fall - mode_rise)*1e9
echo "fs_to_low_power_ns = $&fs_low_ns"
echo "fs_to_high_performance_ns = $&fs_high_ns"

* Average the supply current over the last 100 ns of each mode
meas tran i_high avg i(vsup) from=600n to=700n
meas tran i_low avg i(vsup) from=1200n to=1300n
meas tran i_back avg i(vsup) from=1800n to=1900n
let idd_high = -i_high*1e3
let idd_low = -i_low*1e3
let idd_back = -i_back*1e3
echo "idd_high_performance_ma = $&idd_high"
echo "idd_low_power_ma = $&idd_low"
echo "idd_back_ma = $&idd_back"
let mode_fall_ns = mode_fall*1e9
let mode_rise_ns = mode_rise*1e9
echo "mode_fall_ns = $&mode_fall_ns"
echo "mode_rise_ns = $&mode_rise_ns"

* Keep the tank for the figures and the datasheet
linearize v(xdut.tp) v(xdut.tn)
wrdata toggle_tank.txt v(xdut.tp) v(xdut.tn)
destroy all

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
