Jinloq counter-electrode excursion, 100 nA at 2 kHz, phi edges on the current peaks, 100 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=0 full_scale_na=100
.param amp_mv=68.94 lead_deg=45 rs=100k rm=1meg cm=100p
.param phi_lag=0
.include channel_bench.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.param settled={tedge + window_edge*period} measured={tedge + (window_edge + 128)*period}
.param decision={tedge + (window_edge + 100.5)*period - 2n}

* ELECTRODE BIAS
* The working-electrode bias draws its 1 nA from vcm.
ielectrode_bias vcm 0 1n

.csparam settled={settled} measured={measured} vdd={vdd} decision={decision}
.save v(ce) v(vcm) v(xchannel.dump) v(xchannel.xcomparator.ref_filtered)
.control
tran 0.2u $&measured
let ce_error = v(ce) - v(vcm)
meas tran ce_high max ce_error from=$&settled to=$&measured
meas tran ce_low min ce_error from=$&settled to=$&measured
let vcm_error = v(vcm) - vdd/2
meas tran vcm_high max vcm_error from=$&settled to=$&measured
meas tran vcm_low min vcm_error from=$&settled to=$&measured
meas tran vcm_mean avg vcm_error from=$&settled to=$&measured
let dump_error = v(xchannel.dump) - v(vcm)
meas tran dump_high max dump_error from=$&settled to=$&measured
meas tran dump_low min dump_error from=$&settled to=$&measured
let ce_peak_mv = 1000*(abs(ce_high)*(abs(ce_high) ge abs(ce_low)) + abs(ce_low)*(abs(ce_low) gt abs(ce_high)))
let vcm_peak_mv = 1000*(abs(vcm_high)*(abs(vcm_high) ge abs(vcm_low)) + abs(vcm_low)*(abs(vcm_low) gt abs(vcm_high)))
let dump_peak_mv = 1000*(abs(dump_high)*(abs(dump_high) ge abs(dump_low)) + abs(dump_low)*(abs(dump_low) gt abs(dump_high)))
let vcm_ripple_mv = 1000*(vcm_high - vcm_low)/2
let vcm_dc_mv = 1000*vcm_mean

* COMPARATOR REFERENCE
* Offset of the filtered reference from vcm 2 ns before a falling clock edge, as the comparator decides.
let ref_error = v(xchannel.xcomparator.ref_filtered) - v(vcm)
meas tran ref_offset find ref_error at=$&decision
let ref_offset_mv = 1000*ref_offset

* A meas past the end of a stopped run gives 0 without an error, so no figure is printed then.
let end_time = time[length(time) - 1]
if end_time lt $&measured - 1e-9
  echo "run stopped at $&end_time s, before the measured interval ends"
else
  echo "ce_peak_mv = $&ce_peak_mv"
  echo "vcm_peak_mv = $&vcm_peak_mv"
  echo "vcm_ripple_mv = $&vcm_ripple_mv"
  echo "vcm_dc_mv = $&vcm_dc_mv"
  echo "dump_peak_mv = $&dump_peak_mv"
  echo "ref_offset_mv = $&ref_offset_mv"
end
.endc
.end
