* OKALO main function at the middle code

.param code=4 vt=0.8 probe=0
.include netlist/okalo_vco.spice
.include benches/fixture.spice

.include benches/running.spice

* Core conductance probe
* Two copies of the core on the oscillator's own bias, each with an ideal
* inductor for a DC short across its tank. The pairs of the second are
* off (its tail gate on vdd), so the difference of their admittances is
* the pairs' own and the rest of the tank's loss is read apart from it.
* Their supply is off during the transient, where a copy would oscillate.
vprobe vdd_probe 0 {probe*vdd}
vprobe_b2 b2_probe 0 {probe*vdd}
xprobe_on vdd_probe 0 tp_on tn_on top_on xdut.pbias xdut.vbp 0 xdut.vtune_in b2_probe b2_probe b2_probe okalo_core
xprobe_off vdd_probe 0 tp_off tn_off top_off vdd_probe xdut.vbp 0 xdut.vtune_in b2_probe b2_probe b2_probe okalo_core
lprobe_on tp_on tn_on 1u
lprobe_off tp_off tn_off 1u
iac_on tp_on tn_on dc 0 ac 1
iac_off tp_off tn_off dc 0 ac 1
iac_tank xdut.tp xdut.tn dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(divp) v(divn)

* Oscillate at the middle code and tuning voltage
tran 2p 75n 0 2p
let out_cm = (v(outp)+v(outn))/2
meas tran latch_cm avg out_cm from=40n to=75n
echo "latch_cm_v = $&latch_cm"
meas tran outp_low min v(outp) from=40n to=75n
meas tran outn_low min v(outn) from=40n to=75n
let sink_low = outp_low
if outn_low < outp_low
  let sink_low = outn_low
end
echo "sink_vds_min_v = $&sink_low"
linearize v(outp) v(outn) v(divp) v(divn)
wrdata main_out.txt v(outp) v(outn)
wrdata main_div.txt v(divp) v(divn)

* Read the core's conductance against the tank's loss at code 7
alterparam code=7
alterparam probe=1
reset
save all
op
ac lin 41 2.0g 2.8g
let y_tank = -1/(v(xdut.tp)-v(xdut.tn))
let y_on = -1/(v(tp_on)-v(tn_on))
let y_off = -1/(v(tp_off)-v(tn_off))
let g_core = real(y_off) - real(y_on)
let g_loss = real(y_tank) + g_core
let b_tank = imag(y_tank)
meas ac f0 when b_tank=0
meas ac gc find g_core at=f0
meas ac gl find g_loss at=f0
let f0_ghz = f0/1e9
let gc_ms = gc*1e3
let gl_ms = gl*1e3
let ratio = gc/gl
echo "f_small_signal_code7_ghz = $&f0_ghz"
echo "g_core_ms = $&gc_ms"
echo "g_loss_ms = $&gl_ms"
echo "gneg_ratio = $&ratio"

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
