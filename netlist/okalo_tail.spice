* OKALO tail source and noise filter

.subckt okalo_tail vdd vss pbias fs top

* Tail source
* 108 units of the bias diode (8/0.5 each). Each diode unit carries
* 18.7 uA at tt, so this gives 2 mA in high-performance mode.
* L = 0.5 keeps its flicker corner low, and V_DS,sat is 0.2 V at ss_cold
* (gm/ID tables), well inside the 0.6 V that the core leaves it.
xmtail top gate vdd vdd sky130_fd_pr__pfet_01v8 w=864 l=0.5 nf=108 ad=125.28 as=127.6 pd=895.32 ps=911.9

* Gate filter
* 250 kOhm with 6 pF to vdd plus the tail's own 3.5 pF puts the corner
* near 65 kHz. The capacitor goes to vdd so that supply steps do not
* move V_SG.
xrfilt pbias gate vss sky130_fd_pr__res_high_po w=0.35 l=228
xcfilt gate vdd sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* Fast-settle switch across the filter resistor
* Complementary so that its charge cancels. Half-size dummies with
* shorted channels on the gate side take up the rest. W = 8 um keeps the
* switch's resistance small beside the diode's, so the 10 pF gate
* settles at the diode's 5 ns time constant while fs is held.
xsw_n pbias fs gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xsw_p pbias fs_b gate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xdum_n gate fs_b gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum_p gate fs gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch drive
xinv_n fs_b fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p fs_b fs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Common-node capacitor
* 4 pF is 8 Ohm at twice the carrier, which shorts the tail's noise
* there and holds the common node still over the cycle.
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends okalo_tail
