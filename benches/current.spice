* OKALO supply current

.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

* Enable and fast-settle
* Held steady here, so the operating point is the settled state
ven en_drv 0 {vdd}
ren en_drv en 1k
vfs fs_drv 0 0
rfs fs_drv fs 1k

* Differential kick
ikick xdut.tp xdut.tn pulse(0 1m 0.5n 20p 20p 0.2n 1)

.control
save i(vsup) v(xdut.tp) v(xdut.tn)
tran 2p 40n 0 2p

* Average over whole cycles once the amplitude has settled
meas tran iavg avg i(vsup) from=20n to=40n
let idd = -iavg*1e3
echo "idd_ma = $&idd"

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
