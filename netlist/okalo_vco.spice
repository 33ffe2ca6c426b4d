* OKALO VCO top level

.subckt okalo_vco vdd vss iref en mode fs b2 b1 b0 vtune outp outn

* Blocks
* vsense is a wire through which the benches read the core's supply
* current, which is the tail current once the bank drivers have settled.
vsense vdd vdd_core 0
xcore vdd_core vss tp tn top pbias vbp fs vtune_in b0 b1 b2 okalo_core
xbias vdd vss iref en mode pbias vbp vbb vbn okalo_bias
xbuf vdd vss tp tn vbb vbn mode outp outn okalo_buffer
xind tp_ind tn_ind vss okalo_inductor

* Wire loads
* Estimated from the floorplan for the nets between the drawn core and
* the blocks that are still schematic. The tank nets run from the core's
* edge to the inductor ports and the buffer, about 80 um of top metal.
cw_tp tp vss 15f
cw_tn tn vss 15f
cw_pbias pbias vss 20f
cw_vbp vbp vss 5f
cw_vbb vbb vss 10f
cw_vbn vbn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
rw_vtune vtune vtune_in 5
cw_vtune vtune_in vss 10f

* Tank wiring
* The extraction is capacitance only, so the tank loop's series
* resistance enters here, half on each side between the core's tank pins
* and the inductor. 0.894 Ohm is the worst branch that layout/okalo_core.py
* prints as "tank loop series resistance".
rw_tp tp tp_ind 0.447
rw_tn tn tn_ind 0.447
.ends okalo_vco
