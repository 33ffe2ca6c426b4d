* OKALO cross-coupled pairs

* fs is a port beyond the plan's list. The gate bias RC is about 100 ns,
* and enable steps the tank common mode from 0 to 0.6 V through the
* coupling capacitors, so the gates are shorted to vbp while fs is held.
.subckt okalo_pairs tp tn top vbp fs vss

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
* 40 kOhm, so its noise current is 20 dB under the pair's own
xrb1 gp1 vbp vss sky130_fd_pr__res_high_po w=0.69 l=82
xrb2 gp2 vbp vss sky130_fd_pr__res_high_po w=0.69 l=82

* Gate bias fast-settle
xfs1 gp1 fs vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs2 gp2 fs vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okalo_pairs
