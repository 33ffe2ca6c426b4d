* OKALO bias and mode mirror

.subckt okalo_bias vdd vss iref en mode fs pbias vbp vbb vbn

* Control inverters
xien_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xien_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximo_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximo_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifs_n fs_b fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xifs_p fs_b fs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference diode
* The PLL draws 20 uA out of iref. 8/0.5 is the unit of every PMOS
* mirror here and of the tail.
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS reference, also the buffer's sink bias
xmmn vbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Follower bias replica
* One finger of the buffer follower at one unit of current, with its body
* on its source like the follower. 38 kOhm sets the output common mode
* near 0.7 V.
xmmb vbb iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrep vbb vbb rep_s rep_s sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep rep_s vss vss sky130_fd_pr__res_high_po w=0.69 l=80

* Tail mirror diode
* One unit at 20 uA in high-performance mode. A second unit joins in
* low-power mode, which halves the density and so the tail current.
xmd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 lp_d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswlp lp_d mode_b pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink pbias vbn sink_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Always on, one twentieth of the replica's sink switch, so that both
* sinks see the same source drop and the replica keeps the density.
xmsink_on sink_s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fast-settle replica diode
* Twenty units at 400 uA (forty in low-power mode), the same density as
* the mirror diode, so it lowers the impedance of pbias 21 times without
* moving it. It slews the 10 pF tail gate from vdd in about 30 ns and
* only conducts while fs is held.
xmra rep_a rep_a vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4
xmrb rep_b rep_a vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4
xswrb rep_b mode_b rep_a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* The sink is switched at its source, with its gate left on vbn. A pass
* gate on the sink gate cannot carry vbn (0.9 V) at 1.62 V and cold, and
* the sink then starves the replica.
xmrsink rep_a vbn rep_s vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xmrsw rep_s fs vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.325 pd=91.45 ps=97.15
xswra rep_a fs pbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS pair gate bias
* Held at vss. The pfet_01v8 threshold is 0.3 V or more above V_GS of
* the NMOS pair at every corner, so with its gates at 0 V the pair is
* saturated with margin and the tail keeps the rest of the headroom. A
* replica would only clamp at 0 V. It is not released to vdd when
* disabled, because that step couples through the 2 pF gate capacitors
* and drives the tank half a volt below ground at the next enable.
xvbp vbp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Disable
* Pull every mirror gate off so that no branch draws current.
xoff_ref iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_pb pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_bn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okalo_bias
