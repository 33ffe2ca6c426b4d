* OKALO oscillator with its supply, references and load

* Supply
* The macro's own supply, through the package and grid resistance
.param dvdd=0
vsup vdd_pad 0 {vdd+dvdd}
rsup vdd_pad vdd 0.3

* Reference current
* The PLL's bias draws 20 uA out of iref, from a source of 10 MOhm
iiref iref 0 20u
rrefout iref 0 10meg
crefout iref 0 0.2p

* Tuning voltage
* The loop filter's worst output impedance
vvt vtune_drv 0 {vt}
rvt vtune_drv vtune 500

* Oscillator
xdut vdd 0 iref en mode fs b2 b1 b0 vtune outp outn okalo_vco

* Prescaler load
* The first divide-by-two latch, on its own supply so that its current is
* not counted as the macro's
vpre vddp 0 {vdd}
xpre vddp 0 outp outn divp divn prescaler_div2
.include benches/prescaler_div2.spice
