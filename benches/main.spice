* OKALO main function at the middle code

.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

.include benches/running.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(divp) v(divn) @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]

* Oscillate at the middle code and tuning voltage
tran 2p 75n 0 2p
let out_cm = (v(outp)+v(outn))/2
meas tran latch_cm avg out_cm from=40n to=75n
echo "latch_cm_v = $&latch_cm"
meas tran outp_low min v(outp) from=40n to=75n
meas tran outn_low min v(outn) from=40n to=75n
let sink_low = outp_low
if outn_low < outp_low
  let sink_low = outn_low
end
echo "sink_vds_min_v = $&sink_low"

* Compare the sink's lowest drain voltage with its saturation voltage
meas tran sink_sat avg @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat] from=40n to=75n
let sink_margin = (sink_low - sink_sat)*1e3
echo "sink_vdsat_v = $&sink_sat"
echo "sink_margin_mv = $&sink_margin"
linearize v(outp) v(outn) v(divp) v(divn)
wrdata main_out.txt v(outp) v(outn)
wrdata main_div.txt v(divp) v(divn)

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
