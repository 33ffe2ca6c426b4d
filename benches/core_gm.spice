* OKALO core conductance against its tank loss at code 7

* Supply, bank code 7 and mid-range tuning
vsup vdd 0 {vdd}
vbits bits 0 {vdd}
vvt vtune 0 0.8

* Tail bias
* One unit of the tail's diode at 10.2 uA, so the tail mirrors the 1.1 mA
* of low-power mode, where the gain is least
ibias pbias 0 10.2u
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Two cores, the second with its tail off
* Each has an ideal inductor for a DC short across its tank. The difference
* of their admittances is the pairs' own conductance, and the second alone
* gives the loss of the bank and varactors.
xon vdd 0 tp_on tn_on top_on pbias 0 0 vtune bits bits bits okalo_core
xoff vdd 0 tp_off tn_off top_off vdd 0 0 vtune bits bits bits okalo_core
lon tp_on tn_on 1u
loff tp_off tn_off 1u
ion tp_on tn_on dc 0 ac 1
ioff tp_off tn_off dc 0 ac 1

.control
op
ac lin 3 2.40g 2.48g
let y_on = -1/(v(tp_on)-v(tn_on))
let y_off = -1/(v(tp_off)-v(tn_off))
* Add the inductor's series loss as its parallel conductance
let omega = 2*pi*frequency
let g_inductor = 5.13/(5.13^2 + (omega*3e-9)^2)
let g_core = real(y_off) - real(y_on)
let g_loss = real(y_off) + g_inductor
meas ac gc find g_core at=2.44g
meas ac gl find g_loss at=2.44g
let gc_ms = gc*1e3
let gl_ms = gl*1e3
let ratio = gc/gl
echo "g_core_ms = $&gc_ms"
echo "g_loss_ms = $&gl_ms"
echo "gneg_ratio = $&ratio"

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
