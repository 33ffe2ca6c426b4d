* okalo_core schematic, the geometry of extracted_fingers.spice
.subckt cell vdd vss a b g
xn a g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=4 as=30 pd=20 ps=100
xp b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.5 as=1.5 pd=8 ps=8
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=8.5
.ends cell
