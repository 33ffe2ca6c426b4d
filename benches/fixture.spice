* OKALO bench fixture

.include benches/oscillator.spice

* Static control pins
* Every CMOS pin is driven through 1 kOhm
vmode mode_drv 0 {mode*vdd}
rmode mode_drv mode 1k
vb2 b2_drv 0 {floor(code/4)*vdd}
rb2 b2_drv b2 1k
vb1 b1_drv 0 {(floor(code/2)-2*floor(code/4))*vdd}
rb1 b1_drv b1 1k
vb0 b0_drv 0 {(code-2*floor(code/2))*vdd}
rb0 b0_drv b0 1k
