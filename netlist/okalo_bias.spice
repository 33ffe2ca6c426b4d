* OKALO bias and mode mirror

* fs is not a port. The tail mirror diode runs at the fast-settle
* replica's size all the time, so nothing here switches with fs.
.subckt okalo_bias vdd vss iref en mode pbias vbp vbb vbn

* Control inverters
xien_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xien_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximo_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximo_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* Ten units at 200 uA in high-performance mode. Eight more join in
* low-power mode, which sets the tail to 1.1 mA, so the pairs keep twice
* the tank's loss in gm at ss_hot and code 7. The
* diode is large enough to settle the tail gate through the fast-settle
* switch in about 10 ns, so it also serves as the fast-settle replica.
* A separate replica switched in while fs is held left the tail 5% off
* at release in mismatch samples, because the tail then settles to a
* different diode from the one that set it.
xmd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=90.9 ps=109.08
xmd2 lp_d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=72.72 ps=90.9
xswlp lp_d mode_b pbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* Diode sink
* Ten units of the vbn reference (2/1 at 20 uA each). The source device
* is always on and keeps the sink's drop as it was sized with.
xmsink pbias vbn sink_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=25.8 ps=30.96
xmsink_on sink_s vdd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=47.25 ps=54.25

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
