Jinloq real-part conversion with the electrode charge written, 50 nA at 2 kHz, phi in phase, N = 256, 100 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=0 full_scale_na=100
.param amp_mv=34.47 lead_deg=0 rs=100k rm=1meg cm=100p
.param phi_lag=0
.include channel_bench.inc
.include count_control.inc
.include electrode_probe.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
