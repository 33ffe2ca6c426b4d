* OKALO output buffer

.subckt okalo_buffer vdd vss tp tn vbb vbn mode outp outn

* Couple the tank to the gates
* 5.2 x 5.2 um (57 fF at tt), about three times the follower input, so the gates see
* about three quarters of the tank swing. The divider is deliberate. The
* sinks must carry 2 pi f C_L V_se, and the undivided swing would need
* more sink current than the supply limit leaves.
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* Bias the gates from the replica
* 150 kOhm at tt, for a time constant of 11 to 14 ns with the gate node,
* so the 0.5 V step of the tank common mode at enable is gone within 70 ns.
* Behind the divider it loads the tank by about 0.1% of its loss.
xrbp gp vbb vss sky130_fd_pr__res_high_po w=0.35 l=150
xrbn gn vbb vss sky130_fd_pr__res_high_po w=0.35 l=150

* Follow
* 24 fingers of 2 um, at 42 to 50 uA a finger, close to the replica's
* 40 uA. The body is tied to the source, so each follower must sit in its
* own deep n-well.
xmfp vdd gp outp outp sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xmfn vdd gn outn outn sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* Follower p-well to deep n-well
* An estimate until the layout is drawn. The isolated p-well around one
* follower is taken as 12 x 4 um (48 um2, 32 um perimeter), about 27 fF at
* ss_cold at its reverse bias. The kit's pw2dn diode model stops the
* solver at ss_hot and at fast, hot, high-supply corners, so the junction
* is held as a fixed capacitance of that value.
cdwp outp vdd 27f
cdwn outn vdd 27f

* Sink the follower current
* Units of the vbn diode (2/1 at 20 uA). 50 units stay on in both modes
* and 10 more join in high-performance mode, for 1.0 and 1.2 mA a side.
* Each mode's current covers 2 pi f C_L V_se at ss_cold, code 0 and
* vtune 0.2 V, where C_L is about 125 fF and includes the drains of the
* units that are off.
xmsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08
xmsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08
xmshp outp vbh vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmshn outn vbh vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* Switch the high-performance units
* A transmission gate, because vbn sits too close to vdd - V_T at ss_cold
* for an NMOS pass device alone. vbh is pulled to vss in low-power mode.
ximo_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximo_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_n vbn mode vbh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_p vbn mode_b vbh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_h vbh mode_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okalo_buffer
