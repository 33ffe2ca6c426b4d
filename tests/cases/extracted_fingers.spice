* okalo_core, extracted by Magic
.subckt cell vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=30 ps=100 w=2 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2 ps=10 w=2 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.15
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=8 as=1.5 ps=8 w=4
+ l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 a net_1 vss sky130_fd_pr__res_high_po_0p35 l=8.5
Cw0 a b 1.5e-16
.ends cell
