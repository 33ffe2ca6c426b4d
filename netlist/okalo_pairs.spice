* OKALO cross-coupled pairs

* fs is a port beyond the plan's list. The gate bias RC is about 100 ns,
* and enable steps the tank common mode from 0 to 0.6 V through the
* coupling capacitors, so the gates are shorted to vbp while fs is held.
.subckt okalo_pairs tp tn top vbp fs vss

* NMOS pair, cross-coupled directly
* 24 fingers of 5 um at L = 0.15. At 0.5 mA a side gm/ID is 19 at tt and
* 16.6 at ss_hot (gm/ID tables), near the weak-inversion ceiling, so a
* wider pair buys little gm and only adds tank capacitance.
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* PMOS pair, cross-coupled through MIM capacitors
* Sources and n-well on the common node, so V_SG,p does not stack on the
* tail. Twice the NMOS width gives gm/ID of 12.7 at tt and 11.1 at ss_hot
* at 0.5 mA a side (gm/ID tables).
xmp1 tp gp1 top top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
xmp2 tn gp2 top top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* Gate coupling
* 2 pF, five times the PMOS gate capacitance, so 85% of the drain swing
* reaches the gates
xcc1 tn gp1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcc2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Gate bias
* 40 kOhm, so its noise current is 20 dB under the pair's own
xrb1 gp1 vbp vss sky130_fd_pr__res_high_po w=0.69 l=82
xrb2 gp2 vbp vss sky130_fd_pr__res_high_po w=0.69 l=82

* Gate bias fast-settle
xfs1 gp1 fs vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs2 gp2 fs vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okalo_pairs
