* OKALO core conductance at the lowest band

* Two copies of the core on the oscillator's own bias, each with an ideal
* inductor for a DC short across its tank. The pairs of the second are
* off (its tail gate on vdd), so the difference of their admittances is
* the pairs' own and the rest of the tank's loss is read apart from it.
.param code=7 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

* Enable held, fast-settle released
ven en_drv 0 {vdd}
ren en_drv en 1k
vfs fs_drv 0 0
rfs fs_drv fs 1k

* Probe cores
vprobe_b2 b2_probe 0 {vdd}
xprobe_on vdd 0 tp_on tn_on top_on xdut.pbias xdut.vbp 0 xdut.vtune_in b2_probe b2_probe b2_probe okalo_core
xprobe_off vdd 0 tp_off tn_off top_off vdd xdut.vbp 0 xdut.vtune_in b2_probe b2_probe b2_probe okalo_core
lprobe_on tp_on tn_on 1u
lprobe_off tp_off tn_off 1u
iac_on tp_on tn_on dc 0 ac 1
iac_off tp_off tn_off dc 0 ac 1
iac_tank xdut.tp xdut.tn dc 0 ac 1

.control
* Read the core's conductance against the tank's loss at code 7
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
