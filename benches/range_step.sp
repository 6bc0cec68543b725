Jinloq zero-input count with the range stepped from 100 nA to 10 nA just before the window, 10 nA range
.include ../spice/channel.spice
.include ../spice/phase_gen.spice
.param iref_na=100 range_bit=1 full_scale_na=10
.param amp_mv=0 lead_deg=0 rs=1meg rm=10meg cm=10p
* phi as in the zero deck, whose window edge is 47. The step restarts the settle, so the window opens a
* phi period later.
.param phi_lag=136
.include channel_bench.inc
.param range_from=0 range_edge=46
.include count_control.inc
.model conversion_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion.vvp"]
.end
