* OKALO bench drive for a running oscillator

* Enable held and fast-settle released from the start, so the operating
* point is the settled state. A short differential current pulse starts
* the oscillation, instead of the tank noise that the startup bench uses.
ven en_drv 0 {vdd}
ren en_drv en 1k
vfs fs_drv 0 0
rfs fs_drv fs 1k
ikick xdut.tp xdut.tn pulse(0 1m 0.5n 20p 20p 0.2n 1)
