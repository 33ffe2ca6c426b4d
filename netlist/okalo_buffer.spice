* OKALO output buffer

.subckt okalo_buffer vdd vss tp tn vbb vbn outp outn

* Couple the tank to the gates
* 0.39 pF, fifteen times the follower input, so 93% of the tank swing
* reaches the gates and the tank sees about 13 fF differential
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Bias the gates from the replica
* 94 kOhm, about 0.2% of the tank's own loss
xrbp gp vbb vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbn gn vbb vss sky130_fd_pr__res_high_po w=0.35 l=100

* Follow
* 44 fingers of 2 um, each a copy of the bias replica at the same current.
* The body is tied to the source, so each follower must sit in its own
* deep n-well. With the body on vss the gain fell to 0.75 and vbb rose
* past the headroom of its PMOS feed at 1.62 V.
xmfp vdd gp outp outp sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34
xmfn vdd gn outn outn sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34

* Sink the follower current
* 44 units of the vbn diode (2/1 at 20 uA), so 0.88 mA a side
xmsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34
xmsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34
.ends okalo_buffer
