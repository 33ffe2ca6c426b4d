* OKALO start-up from enable

* Every bank capacitor on. The first run enables at 10 ns with fast-settle
* held for 150 ns. The second run of the same sample starts enabled and
* settled, and gives the final amplitude.
.param code=7 vt=0.8 noise_scale=0 en_start=0 fs_high=1
.include netlist/okalo_vco.spice
.include benches/fixture.spice

* Enable and fast-settle
* The DC values serve the noise analysis, which needs the enabled state
ven en_drv 0 dc {vdd} pwl(0 {en_start*vdd} 10n {en_start*vdd} 10.1n {vdd})
ren en_drv en 1k
vfs fs_drv 0 dc 0 pwl(0 0 10n 0 10.1n {fs_high*vdd} 160n {fs_high*vdd} 160.1n 0)
rfs fs_drv fs 1k

* Tank noise
* A unit Gaussian sequence in 10 ps steps, scaled to the differential
* noise current that the noise analysis refers to the tank
vrandom random 0 dc 0 trrandom(1 10p 0 1 0)
bnoise xdut.tp xdut.tn i={noise_scale}*v(random)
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

* Enable with fast-settle held
reset
save v(xdut.tp) v(xdut.tn) v(xdut.top) @m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[id]
tran 5p 400n 0 5p
meas tran i_release find @m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[id] at=160n
set tail_release = $&i_release
linearize v(xdut.tp) v(xdut.tn)
wrdata startup_run.txt v(xdut.tp) v(xdut.tn)
destroy all

* Start the same sample settled
alterparam en_start=1
alterparam fs_high=0
reset
save v(xdut.tp) v(xdut.tn) v(xdut.top) v(vdd) @m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p 200n 0 5p
meas tran i_final avg @m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[id] from=150n to=200n
let release_error = ($tail_release/i_final - 1)*100
echo "tail_release_error_pct = $&release_error"
let margin = v(vdd) - v(xdut.top) - abs(@m.xdut.xtail.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_min min margin from=150n to=200n
let margin_mv = margin_min*1e3
echo "tail_vsd_margin_mv = $&margin_mv"
linearize v(xdut.tp) v(xdut.tn)
wrdata startup_settled.txt v(xdut.tp) v(xdut.tn)

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
