* OKALO bench drive for a running oscillator

* Enable held from the start, so the operating point is the enabled
* state. A short differential current pulse starts the oscillation,
* instead of the tank noise that the startup bench uses. Fast-settle is
* held for the first 25 ns, while the amplitude grows and the tank's
* common mode falls, so the coupled bias nodes follow it. The benches
* read the record from 35 ns on.
ven en_drv 0 {vdd}
ren en_drv en 1k
vfs fs_drv 0 dc 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
rfs fs_drv fs 1k
ikick xdut.tp xdut.tn pulse(0 1m 0.5n 20p 20p 0.2n 1)
