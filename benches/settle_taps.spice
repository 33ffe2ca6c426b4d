* OKALO settle taps after release

* High-performance mode, where the gates swing furthest below vss. The
* oscillator is kicked with fast-settle held, released at 60 ns and run
* for 2 us, so a switch that conducts on the negative peaks would pump
* the gates' mean away from their bias within the record.
.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

* Enable, fast-settle and kick
ven en_drv 0 {vdd}
ren en_drv en 1k
vfs fs_drv 0 dc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rfs fs_drv fs 1k
ikick xdut.tp xdut.tn pulse(0 1m 0.5n 20p 20p 0.2n 1)

.control
save v(xdut.tp) v(xdut.tn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.vbp)
tran 10p 2.1u 0 10p

* Compare each pair of gates with its bias just after release and at the end
let vgate = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn))/2
let pgate = (v(xdut.xcore.gp1) + v(xdut.xcore.gp2))/2 - v(xdut.vbp)
let tank = v(xdut.tp) - v(xdut.tn)
meas tran vgate_early avg vgate from=100n to=200n
meas tran vgate_late avg vgate from=2.0u to=2.1u
meas tran pgate_early avg pgate from=100n to=200n
meas tran pgate_late avg pgate from=2.0u to=2.1u
meas tran tank_late max tank from=2.0u to=2.1u
let vgate_mean_mv = vgate_late*1e3
let vgate_drift_mv = (vgate_late - vgate_early)*1e3
let pgate_mean_mv = pgate_late*1e3
let pgate_drift_mv = (pgate_late - pgate_early)*1e3
let tank_peak_mv = tank_late*1e3
echo "vgate_mean_mv = $&vgate_mean_mv"
echo "vgate_drift_mv = $&vgate_drift_mv"
echo "pgate_mean_mv = $&pgate_mean_mv"
echo "pgate_drift_mv = $&pgate_drift_mv"
echo "tank_peak_mv = $&tank_peak_mv"

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
