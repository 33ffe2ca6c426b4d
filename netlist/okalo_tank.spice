* OKALO tank capacitors and varactors

.subckt okalo_tank vdd vss tp tn vtune b0 b1 b2

* Bank unit
* One unit is a pair of 9.9 x 9.9 um capacitors (0.2 pF each, one per
* side) with a 120/0.15 switch between them, and bit k repeats the
* capacitors 2^k times and scales the switch to 2^k x 120 um. The unit
* switch scales with the capacitor to hold the branch Q, so change both
* together. Retune the band centre with xcfix and the tuning span with
* the number of varactor cells.

* Fixed capacitance
* 0.1 pF across the tank puts code 4 at vtune = 0.8 V at 2.446 GHz at
* tt in high-performance mode, with the pairs, buffer and wires on it
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bit drivers
* n0 to n2 return the bias resistors and g0 to g2 drive the switch gates.
* An off branch rests at vdd and an on branch at vss, with no static
* current in either state.
xd0n1 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0p1 n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n2 g0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0p2 g0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p1 n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n2 g1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p2 g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n1 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p1 n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n2 g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p2 g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 0
* The switch is an LVT device because its R_on C_off product is 15% lower
* than the standard one's. The 150 kOhm pull resistors load the tank less
* than the switch junctions do, with a time constant under 0.2 us.
xc0p tp s0p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc0n tn s0n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw0 s0p g0 s0n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98
xr0p s0p n0 vss sky130_fd_pr__res_high_po w=0.35 l=150
xr0n s0n n0 vss sky130_fd_pr__res_high_po w=0.35 l=150

* Bit 1
xc1pa tp s1p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1pb tp s1p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1na tn s1n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1nb tn s1n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw1 s1p g1 s1n vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xr1p s1p n1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xr1n s1n n1 vss sky130_fd_pr__res_high_po w=0.35 l=150

* Bit 2
xc2pa tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pb tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pc tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pd tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2na tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nb tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nc tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nd tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw2 s2p g2 s2n vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=240 ad=69.6 as=70.18 pd=549.6 ps=554.18
xr2p s2p n2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xr2n s2n n2 vss sky130_fd_pr__res_high_po w=0.35 l=150

* Varactor coupling
* 2.5 pF, two and a half times the varactor's largest capacitance
xccp tp vgp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xccn tn vgn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* Varactor gate bias
* 1.2 MOhm, which stays above 1 MOhm at every corner and puts the gate
* corner near 50 kHz
xrgp vgp vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrgn vgn vss vss sky130_fd_pr__res_high_po w=0.35 l=1200

* Varactors
* 720 fingers of 1/0.15 a side. At L = 0.15 the overlap capacitance
* fills most of the small-signal dip in depletion. The model puts a
* fixed 50 Ohm body network on every instance whatever its width, so the
* array is split into cells of 40 fingers, each with its own well tap. One
* instance of 720 fingers would show a Q of 10 in depletion.
xvp0 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp1 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp2 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp3 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp4 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp5 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp6 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp7 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp8 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp9 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp10 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp11 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp12 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp13 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp14 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp15 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp16 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvp17 vwell vgp vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18

xvn0 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn1 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn2 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn3 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn4 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn5 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn6 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn7 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn8 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn9 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn10 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn11 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn12 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn13 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn14 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn15 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn16 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xvn17 vwell vgn vwell vwell sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18

* Tuning resistor
* 710 Ohm (830 Ohm at ss_hot), so the sum with the PLL's 500 Ohm source
* stays under 1.5 kOhm
xrt vtune vwell vss sky130_fd_pr__res_high_po w=2.85 l=5
.ends okalo_tank
