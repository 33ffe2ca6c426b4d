* OKALO VCO top level

.subckt okalo_vco vdd vss iref en mode fs b2 b1 b0 vtune outp outn

* Blocks
xpairs tp tn top vbp fs vss okalo_pairs
xtail vdd vss pbias fs top okalo_tail
xtank vdd vss tp tn vtune_in b0 b1 b2 okalo_tank
xbias vdd vss iref en mode pbias vbp vbb vbn okalo_bias
xbuf vdd vss tp tn vbb vbn outp outn okalo_buffer
xind tp tn vss okalo_inductor

* Wire loads
* Estimated from the floorplan before layout. The tank nets run from the
* pairs past the bank and the varactors to the inductor ports, about
* 150 um of metal 4 and 5.
cw_tp tp vss 30f
cw_tn tn vss 30f
cw_top top vss 10f
cw_pbias pbias vss 20f
cw_vbp vbp vss 5f
cw_vbb vbb vss 10f
cw_vbn vbn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
rw_vtune vtune vtune_in 5
cw_vtune vtune_in vss 10f
.ends okalo_vco
