Jinloq IREF step, the real deck with IREF and the full scale at 105 nA and the electrode charge written
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=105 range_bit=0 full_scale_na=105
.param amp_mv=34.47 lead_deg=0 rs=100k rm=1meg cm=100p
.param phi_lag=0
.include channel_bench.inc
.include count_control.inc
.include electrode_probe.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
