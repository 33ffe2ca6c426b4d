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
* mirror here except the tail's, which is 16/1.
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS reference, also the buffer's sink bias
* Four units at 80 uA. vbn carries the gates of about 140 sink units,
* and the tail only turns on once vbn has charged them, so the fourfold
* current brings the tank's common-mode step at enable about 15 ns
* sooner and leaves the PMOS gates time to settle before fs is released.
xmmn vbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=5.8 pd=36.36 ps=45.45
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45

* Follower bias replica
* One follower finger at two units of current, with its body on its
* source like the follower. 40 uA matches the follower's density in
* high-performance mode and charges vbb and the follower gates within the
* settling time. 20 kOhm sets the output common mode near 0.7 V.
xmmb vbb iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.18 ps=36.36
xmrep vbb vbb rep_s rep_s sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep rep_s vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* Tail mirror diode
* Twenty units of the tail's 16/1 at 400 uA in high-performance mode.
* Eight more join in low-power mode, which sets the tail to about
* 1.54 mA, so the pairs keep twice the tank's loss in gm at ss_hot and
* code 7 with the tank wiring's resistance counted (2.11 in the gain bench
* at ss_hot, against 1.91 with twelve). The
* diode pulls the tail gate and its filter capacitor from vdd and settles
* them through the fast-settle switch while fs is held, so it also serves
* as the fast-settle replica.
* A separate replica switched in while fs is held left the tail 5% off
* at release in mismatch samples, because the tail then settles to a
* different diode from the one that set it.
xmd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=20 ad=46.4 as=51.04 pd=351.3 ps=386.4
xmd2 lp_d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8 ad=18.56 as=21.65 pd=140.5 ps=163.9
xswlp lp_d mode_b pbias vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74

* Diode sink
* Twenty units of the vbn reference (2/1 at 20 uA each). The source device
* is always on and keeps the sink's drop as it was sized with.
xmsink pbias vbn sink_s vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xmsink_on sink_s vdd vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.325 pd=91.45 ps=97.15

* PMOS pair gate bias
* Held at vss. The pfet_01v8 threshold is 0.3 V or more above V_GS of
* the NMOS pair at every corner, so with its gates at 0 V the pair is
* saturated with margin and the tail keeps the rest of the headroom. A
* replica would only clamp at 0 V. It is not released to vdd when
* disabled, because that step couples through the 2.8 pF gate capacitors
* and drives the tank half a volt below ground at the next enable.
* 10/0.15, about 100 Ohm, small beside the 3 kOhm of the two gate
* resistors in parallel, so the pair's gates settle through those alone.
* At 1/0.15 the tie added about 1.5 kOhm, vbp was still 11 mV up when
* fs was released at ss_hot, and the frequency 300 ns after enable missed
* the settled one by 2.1 MHz (design failure note startup-frequency-vbp).
xvbp vbp vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Disable
* Pull every mirror gate off so that no branch draws current.
xoff_ref iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_pb pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_bn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okalo_bias
