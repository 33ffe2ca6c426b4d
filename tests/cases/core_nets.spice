* Excerpt of an extracted core, for the device grouping tests
.subckt okalo_core vdd vss tp tn top pbias vbp fs vtune b0 b1 b2
X17 pbias net_1 vss sky130_fd_pr__res_high_po_0p35 l=32.57
X18 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=32.57
X19 net_2 gate vss sky130_fd_pr__res_high_po_0p35 l=32.57
XM3_0 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=168 l=0.15 nf=24
XM4_0 top gp1 tp top sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
XM6_0 top gate vdd vdd sky130_fd_pr__pfet_01v8 w=432 l=0.5 nf=27
XM1_0 vwell vgp vwell vdd sky130_fd_pr__pfet_01v8 w=204 l=0.15 nf=34
X120 tvp net_9 vss sky130_fd_pr__res_high_po_0p35 l=38.71
X121 net_9 vss vss sky130_fd_pr__res_high_po_0p35 l=38.71
X122 tvn net_10 vss sky130_fd_pr__res_high_po_0p35 l=38.71
X123 net_10 vss vss sky130_fd_pr__res_high_po_0p35 l=38.71
X124 vgn net_11 vss sky130_fd_pr__res_high_po_0p35 l=1.5
X125 net_11 tvn vss sky130_fd_pr__res_high_po_0p35 l=1.5
XM30_0 tvp fs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X30 gp1 net_7 vss sky130_fd_pr__res_high_po_0p35 l=6.1
X31 net_7 vbp vss sky130_fd_pr__res_high_po_0p35 l=6.1
X4 s1p net_5 vss sky130_fd_pr__res_high_po_0p35 l=2.835
X5 net_5 n1 vss sky130_fd_pr__res_high_po_0p35 l=2.835
X40 vtune vwell vss sky130_fd_pr__res_high_po_2p85 l=5
XM19_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2
X1 tn s2n sky130_fd_pr__cap_mim_m3_1 l=9.9 w=9.9
.ends
