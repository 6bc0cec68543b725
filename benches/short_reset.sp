Jinloq zero-input count after an overload and a 200 ns reset pulse, 10 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=1 full_scale_na=10
.param amp_mv=0 lead_deg=0 rs=1meg rm=10meg cm=10p
* The pulse ends 10 ns before edge 156, so the loop is free again at edge 157 and its settle ends one
* cycle before the window edge 190, as the zero deck's settle ends before its own window.
.param phi_lag=151
.include channel_bench.inc
.param pulse_edge=156

* OVERLOAD
* 45 nA in phase with phi, against the 10 nA packets, leaves about 1 V on C_int by edge 156. It stops
* 300 ns before the pulse.
.param overload_na=45
venvelope envelope 0 pwl(0 1 {tpulse - 510n} 1 {tpulse - 505n} 0)
boverload 0 ce i={overload_na*1n} * v(envelope) * (2*v(phi)/{dvdd} - 1)
.csparam tpulse={tpulse} overload_na={overload_na}

.include count_control.inc
.control
let before_pulse = tpulse - 220n
let after_pulse = tpulse - 10n
meas tran overload_v find plates at=$&before_pulse
meas tran left_v find plates at=$&after_pulse
echo "overload_na = $&overload_na"
echo "overload_v = $&overload_v"
echo "left_after_pulse_v = $&left_v"
.endc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
