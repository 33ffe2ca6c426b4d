* OKALO oscillator core

* The drawn cell: cross-coupled pairs, tail source with its filter, bank
* and varactors. Every AC-coupled bias node settles while fs is held,
* either through a short time constant of its own or through a settle
* switch on a tap that an RC keeps free of the tank swing.
.subckt okalo_core vdd vss tp tn top pbias vbp fs vtune b0 b1 b2

**** Cross-coupled pairs

* NMOS pair, cross-coupled directly
* 24 fingers of 7 um at L = 0.15. At 0.55 mA a side in low-power mode
* gm/ID is 19.8 at tt and 17.2 at ss_hot (gm/ID tables), close to the
* weak-inversion ceiling. The width was raised from 120 um until the
* pairs gave twice the tank's loss at ss_hot, code 7, low-power mode.
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=168 l=0.15 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=168 l=0.15 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54

* PMOS pair, cross-coupled through MIM capacitors
* Sources and n-well on the common node, so V_SG,p does not stack on the
* tail. gm/ID is 12.4 at tt and 10.8 at ss_hot at 0.55 mA a side (gm/ID
* tables). A wider pair added more loss than gm at ss_hot.
xmp1 tp gp1 top top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
xmp2 tn gp2 top top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* Gate coupling
* 2.8 pF, about eight times the PMOS gate capacitance, so 90% of the drain
* swing reaches the gates
xcc1 tn gp1 sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xcc2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* Gate bias
* 6 kOhm gives the gates a 30 ns time constant with the coupling
* capacitors, so they follow the tank's common mode as the oscillator
* starts and have settled when fs is released. No switch is needed, and
* a switch to vbp would conduct on the negative peaks 0.4 V below vss.
* The resistors cost about 3% of the tank Q, and their noise current is
* 13 dB under the pair's own.
xrb1 gp1 vbp vss sky130_fd_pr__res_high_po w=0.69 l=12.3
xrb2 gp2 vbp vss sky130_fd_pr__res_high_po w=0.69 l=12.3

**** Tail source and noise filter

* Tail source
* 108 units of 16/1, the unit of the bias diode. Each unit carries
* 18.7 uA at tt, so this gives 2 mA in high-performance mode. L = 1 gives
* a quarter of the flicker noise of the first 8/0.5 units at the same
* V_SG, and its 10 pF of gate capacitance serves the filter. V_DS,sat is
* about 0.2 V at ss_cold, well inside the 0.6 V that the core leaves it.
* Three instances, as drawn.
xmtaila top gate vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1 nf=36 ad=207.593 as=185.784 pd=1192.1 ps=1057
xmtailb top gate vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1 nf=36 ad=207.593 as=185.784 pd=1192.1 ps=1057
xmtailc top gate vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1 nf=36 ad=207.593 as=185.784 pd=1192.1 ps=1057

* Gate filter
* 8 MOhm with about 20 pF puts the corner near 1 kHz, a hundred times
* below 100 kHz. A longer resistor gains nothing at 1 MHz, because its own
* capacitance to the substrate makes it a distributed line there (design
* failure note filter-resistor-distributed). The capacitance is the
* tail's gate, a MOS capacitor of 46 tail fingers with source and drain
* on vdd, and a MIM. A MOS capacitor only loads the diode's slew once it
* inverts, in the last few hundred millivolts, where a MIM of the same
* value loads all of it and left the tail 4% low at the release of fs
* (design failure note fast-settle-filter-capacitance). Both go to vdd so
* that supply steps do not move V_SG.
xrfilt pbias gate vss sky130_fd_pr__res_high_po w=0.35 l=7296
xcfilt gate vdd sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcgate vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=736 l=1 nf=46 ad=118.695 as=118.695 pd=675.309 ps=675.309

* Fast-settle switch across the filter resistor
* Complementary so that its charge cancels. Half-size dummies with
* shorted channels on the gate side take up the rest. W = 8 um keeps the
* switch's resistance small beside the diode's, so the gate settles at
* the diode's own time constant while fs is held.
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

**** Bank and varactors

* Bank unit
* One unit is a pair of 9.9 x 9.9 um capacitors (0.2 pF each, one per
* side) with a 120/0.15 switch between them, and bit k repeats the
* capacitors 2^k times and scales the switch to 2^k x 120 um. The unit
* switch scales with the capacitor to hold the branch Q, so change both
* together. The drawn tank wiring takes the place of a fixed capacitor, so
* retune the band centre with the unit capacitor and the tuning span with
* the varactor width.
* The switches have 8 um fingers and the varactors 6 um fingers, as drawn.
* Against the 2 um and 1 um fingers of the first schematic they gave 1%
* less tank loss at code 7 (3.02 against 3.05 mS) and 4% more varactor
* span (168 against 161 fF), gain and varactor_cv benches on the
* schematic at tt.

* Bit drivers
* n0 to n2 return the pull resistors and g0 to g2 drive the switch gates.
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
* than the standard one's. The 8 kOhm pull resistors settle the bit 2
* nodes, which carry 2.8 pF with the switch junctions, in about 25 ns, so
* the enable step is gone while fs is held. An off branch passes only a
* third of the swing to them, so they load the tank by under 1%.
xc0p tp s0p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc0n tn s0n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw0 s0n g0 s0p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=15 ad=23.04 as=23.04 pd=133.76 ps=133.76
xr0p s0p n0 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
xr0n s0n n0 vss sky130_fd_pr__res_high_po w=0.35 l=8.5

* Bit 1
xc1pa tp s1p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1pb tp s1p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1na tn s1n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc1nb tn s1n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw1 s1n g1 s1p vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=30 ad=43.2 as=46.08 pd=250.8 ps=267.52
xr1p s1p n1 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
xr1n s1n n1 vss sky130_fd_pr__res_high_po w=0.35 l=8.5

* Bit 2
xc2pa tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pb tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pc tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2pd tp s2p sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2na tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nb tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nc tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2nd tn s2n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xsw2a s2n g2 s2p vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=30 ad=43.2 as=44.64 pd=250.8 ps=259.16
xsw2b s2n g2 s2p vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=30 ad=43.2 as=44.64 pd=250.8 ps=259.16
xr2p s2p n2 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
xr2n s2n n2 vss sky130_fd_pr__res_high_po w=0.35 l=8.5

* Varactor coupling
* 2.5 pF, two and a half times the varactor's largest capacitance
xccp tp vgp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xccn tn vgn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* Varactor gate bias
* The gates reach vss through 3 kOhm to a tap, which 5.9 pF holds still at
* the carrier, and 1.2 MOhm from the tap to vss. The large tap takes the
* bias resistor's noise off the gates and holds them closer to their bias
* after release. The switch shorts the
* tap while fs is held, which settles the gates in about 11 ns, so they
* follow the tank's common mode as the amplitude grows. The gates swing
* 0.5 V below vss in high-performance mode, and a switch on them would
* pump their mean. The 3 kOhm costs about 4% of the tank Q.
xrgp vgp tvp vss sky130_fd_pr__res_high_po w=0.35 l=3
xrgn vgn tvn vss sky130_fd_pr__res_high_po w=0.35 l=3
xctp tvp vss sky130_fd_pr__cap_mim_m3_1 w=42 l=70
xctn tvn vss sky130_fd_pr__cap_mim_m3_1 w=42 l=70
xrbp tvp vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrbn tvn vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
xfsp tvp fs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsn tvn fs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Varactors
* Inversion-mode: source and drain on the tuning node, n-well on vdd.
* With the well above the channel the surface can't accumulate, so the
* capacitance only rises with vtune (varactor_monotonic). With the well on
* the source and drain it fell through depletion between 0.2 and 0.3 V at
* ss_cold. The supply now reaches the well and moves |Vth| by body effect,
* which raises the frequency with vdd and partly cancels the pairs' own
* pushing (design failure note varactor-depletion-dip, attempt 3).
* 600 um of 6/0.15 fingers a side, as drawn. At L = 0.15 the overlap
* capacitance fills most of the small-signal dip in depletion. Three
* instances a side of 33 or 34 fingers, each with its own well tap row,
* so that no one instance carries the model's fixed body network for the
* whole array (one instance of 600 um showed a Q of about 10 in
* depletion).
xvp0 vwell vgp vwell vdd sky130_fd_pr__pfet_01v8 w=204 l=0.15 nf=34 ad=28.0908 as=28.0908 pd=165.424 ps=165.424
xvp1 vwell vgp vwell vdd sky130_fd_pr__pfet_01v8 w=198 l=0.15 nf=33 ad=27.2646 as=27.2646 pd=160.558 ps=160.558
xvp2 vwell vgp vwell vdd sky130_fd_pr__pfet_01v8 w=198 l=0.15 nf=33 ad=27.2646 as=27.2646 pd=160.558 ps=160.558
xvn0 vwell vgn vwell vdd sky130_fd_pr__pfet_01v8 w=204 l=0.15 nf=34 ad=28.0908 as=28.0908 pd=165.424 ps=165.424
xvn1 vwell vgn vwell vdd sky130_fd_pr__pfet_01v8 w=198 l=0.15 nf=33 ad=27.2646 as=27.2646 pd=160.558 ps=160.558
xvn2 vwell vgn vwell vdd sky130_fd_pr__pfet_01v8 w=198 l=0.15 nf=33 ad=27.2646 as=27.2646 pd=160.558 ps=160.558

* Tuning resistor
* About 250 Ohm, so that with the PLL's 500 Ohm source its noise through a
* K_VCO of about 215 MHz/V stays near the tuning line. At 710 Ohm it gave
* a third of the tuning share at ff_cold.
xrt vtune vwell vss sky130_fd_pr__res_high_po w=8 l=5
.ends okalo_core
