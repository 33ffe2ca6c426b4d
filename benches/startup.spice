* OKALO start-up from enable

* Every bank capacitor on. The first run enables at 10 ns with fast-settle
* held for 150 ns. The second run of the same sample starts enabled,
* holds fast-settle for its first 160 ns and is read from 210 ns on, so
* every coupled bias node sits at its oscillating value.
.param code=7 vt=0.8 noise_scale=0 en_dc=1 en_start=0 fs_start=0
.include netlist/okalo_vco.spice
.include benches/fixture.spice

* Enable and fast-settle
* The DC value of en serves the noise analysis, which needs the enabled
* state. The first transient starts from the disabled state.
ven en_drv 0 dc {en_dc*vdd} pwl(0 {en_start*vdd} 10n {en_start*vdd} 10.1n {vdd})
ren en_drv en 1k
vfs fs_drv 0 dc 0 pwl(0 {fs_start*vdd} 10n {fs_start*vdd} 10.1n {vdd} 160n {vdd} 160.1n 0)
rfs fs_drv fs 1k

* Tank noise
* A Gaussian sequence in 10 ps steps, offset by 2.5 ps so that its steps
* never fall on an edge of en or fs, scaled to the differential noise
* current that the noise analysis refers to the tank
irandom xdut.tp xdut.tn dc 0 trrandom(1 10p 2.5p {noise_scale} 0)
inoise xdut.tp xdut.tn dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Size the noise from the enabled operating point
noise v(xdut.tp,xdut.tn) inoise lin 13 2.0g 2.6g
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density/sqrt(2*10e-12)
let density_pa = density*1e12
echo "noise_density_pa = $&density_pa"
alterparam noise_scale = $&sigma
alterparam en_dc = 0

* Enable with fast-settle held
* The tail current is the core's supply current, read through vsense
* and averaged over the 10 ns after the release step.
reset
save v(xdut.tp) v(xdut.tn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) i(v.xdut.vsense)
tran 5p 360n 0 5p
meas tran i_release avg i(v.xdut.vsense) from=162n to=172n
set tail_release = $&i_release
let vgate = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn))/2
meas tran vgate_run avg vgate from=310n to=350n
set vgate_enable = $&vgate_run
linearize v(xdut.tp) v(xdut.tn)
wrdata startup_run.txt v(xdut.tp) v(xdut.tn)
destroy all

* Start the same sample settled
alterparam en_start=1
alterparam en_dc=1
alterparam fs_start=1
reset
save v(xdut.tp) v(xdut.tn) v(xdut.top) v(xdut.vdd_core) v(xdut.xcore.vgp) v(xdut.xcore.vgn) i(v.xdut.vsense)
tran 5p 260n 0 5p
meas tran i_final avg i(v.xdut.vsense) from=210n to=260n
let release_error = ($tail_release/i_final - 1)*100
echo "tail_release_error_pct = $&release_error"
let vsd = v(xdut.vdd_core) - v(xdut.top)
meas tran vsd_min min vsd from=210n to=260n
let vsd_mv = vsd_min*1e3
echo "tail_vsd_min_mv = $&vsd_mv"
let vgate = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn))/2
meas tran vgate_final avg vgate from=210n to=260n
let vgate_settled_mv = vgate_final*1e3
let vgate_enable_mv = $vgate_enable*1e3
echo "vgate_settled_mv = $&vgate_settled_mv"
echo "vgate_after_enable_mv = $&vgate_enable_mv"
linearize v(xdut.tp) v(xdut.tn)
wrdata startup_settled.txt v(xdut.tp) v(xdut.tn)

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
