* Prescaler CML divide-by-two

.subckt prescaler_div2 vddp vss clkp clkn outp outn

* Set the tail and clock bias
* About 50 uA at 1.8 V. The drop across xrcb holds the clock gates 0.3 V
* above the tail gate, which keeps the tails saturated. The loads are the
* same resistor type, so the swing tracks the resistor corner.
xrref vddp cbias vss sky130_fd_pr__res_high_po w=0.69 l=33
xrcb cbias pbias vss sky130_fd_pr__res_high_po w=0.69 l=12.5
xmref pbias pbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Couple the clocks
* The clocks are AC-coupled and rebiased to cbias. An lvt device needs
* 0.69 to 0.77 V of V_GS at 10 uA/um at the slow corners, so a clock pair
* on a tail source starves with its gates at 0.6 to 0.8 V.
xccp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrcp ckp cbias vss sky130_fd_pr__res_high_po w=0.35 l=60
xrcn ckn cbias vss sky130_fd_pr__res_high_po w=0.35 l=60

* Master latch, tracks while clkp is high
* Six reference units in the tail, about 0.3 mA
xmtail_m tail_m pbias vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmck_m1 track_m ckp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmck_m2 hold_m ckn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmd_m1 mn outn track_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmd_m2 mp outp track_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh_m1 mn mp hold_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh_m2 mp mn hold_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2 kOhm, for about 0.55 V of differential swing
xrl_m1 vddp mp vss sky130_fd_pr__res_high_po w=1.41 l=7.9
xrl_m2 vddp mn vss sky130_fd_pr__res_high_po w=1.41 l=7.9

* Slave latch, tracks while clkn is high
xmtail_s tail_s pbias vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmck_s1 track_s ckn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmck_s2 hold_s ckp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmd_s1 outn mp track_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmd_s2 outp mn track_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh_s1 outn outp hold_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh_s2 outp outn hold_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrl_s1 vddp outp vss sky130_fd_pr__res_high_po w=1.41 l=7.9
xrl_s2 vddp outn vss sky130_fd_pr__res_high_po w=1.41 l=7.9
.ends prescaler_div2
