Jinloq settle with a large comparator offset, 9 nA in quadrature with phi, N = 256, 10 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=1 full_scale_na=10
.param amp_mv=62.05 lead_deg=45 rs=1meg rm=10meg cm=10p
.param phi_lag=0
.include channel_bench.inc

* COMPARATOR OFFSET
* The reference-side input device gets a lower threshold. The filtered reference sits about 0.4 mV
* above vcm at the decision at slow, so -26 mV makes about 13.5 charge steps of 1.95 mV in all.
.param offset_mv=-26
.csparam offset_mv={offset_mv} decision={tedge + (window_edge + 100.5)*period - 2n}
.save v(vcm) v(xchannel.xcomparator.ref_filtered)
.control
alter @n.xchannel.xcomparator.xin_n.nsg13_hv_nmos[delvto]=offset_mv*1e-3
.endc

.include count_control.inc
.control
let ref_error = v(xchannel.xcomparator.ref_filtered) - v(vcm)
meas tran ref_offset_v find ref_error at=$&decision
let ref_offset_mv = 1000*ref_offset_v
echo "ref_offset_mv = $&ref_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
