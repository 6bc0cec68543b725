Jinloq imaginary-part conversion, 5 nA at 2 kHz, phi lagging the stimulus by 90 degrees, N = 256, 10 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=1 full_scale_na=10
.param amp_mv=34.47 lead_deg=90 rs=1meg rm=10meg cm=10p
.param phi_lag=0
.include channel_bench.inc
.include count_control.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
