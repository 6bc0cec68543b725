Jinloq zero-input count, electrode connected, N = 256, 10 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=1 full_scale_na=10
.param amp_mv=0 lead_deg=0 rs=1meg rm=10meg cm=10p
* The reset release sits at the worst of 16 phases of the release sweep (doc/release_sweep.md).
.param phi_lag=8
.include channel_bench.inc
.include count_control.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
