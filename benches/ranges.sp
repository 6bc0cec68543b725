ranges: full scales of the source and sink on both ranges

.include ../spice/bias.spice
.include ../spice/source_sink.spice
.include ../spice/integrator.spice

* SUPPLIES
vbias avdd_bias 0 {vdd}
vss avdd_ss 0 {vdd}
vload avdd_load 0 {vdd}
vdig dvdd 0 {dvdd}

* REFERENCE AND LOADS
iref avdd_load iref 100n
xintegrator avdd_load 0 follow follow follow follow vcmf iota integrator
vx x 0 pwl(0 {vdd/2} 220u {vdd/2} 220.005u {vdd/2+0.3} 250u {vdd/2+0.3} 250.005u {vdd/2-0.3})
vdump dump 0 {vdd/2}
idump dump_bias 0 pwl(0 100n 110u 100n 110.1u -100n)

xbias avdd_bias 0 iref vcm vcmf vcmref dump_bias iota isrc isnk gsrc gsnk bias
xss avdd_ss dvdd 0 x dump isrc isnk gsrc gsnk up dn rng source_sink

* LOGIC
* phases: source 100 nA, sink 100 nA, source 10 nA, sink 10 nA, then source and
* sink 100 nA with x moved 0.3 V towards their own rail
vup up_drive 0 pwl(0 {dvdd} 100u {dvdd} 100.005u 0 140u 0 140.005u {dvdd} 180u {dvdd} 180.005u 0
+ 220u 0 220.005u {dvdd} 250u {dvdd} 250.005u 0)
vdn dn_drive 0 pwl(0 0 100u 0 100.005u {dvdd} 140u {dvdd} 140.005u 0 180u 0 180.005u {dvdd}
+ 220u {dvdd} 220.005u 0 250u 0 250.005u {dvdd})
vrng rng_drive 0 pwl(0 0 140u 0 140.005u {dvdd} 220u {dvdd} 220.005u 0)
rup up_drive up 1k
rdn dn_drive dn 1k
rrng rng_drive rng 1k

* The charge on nodes beside the kit's rppd and rhigh bodies is below ngspice's default chgtol, and
* mismatch samples then stop at steering edges with a time step too small.
.option chgtol=1e-16

.control
save i(vx) i(vbias) i(vss) v(vcm) v(dump_bias) v(avdd_bias)
save v(xss.spout) v(xss.pc) v(xss.nc) v(xss.snout)
tran 50n 280u
meas tran isrc_100 avg i(vx) from=90u to=100u
meas tran isnk_100 avg i(vx) from=130u to=140u
meas tran isrc_10 avg i(vx) from=170u to=180u
meas tran isnk_10 avg i(vx) from=210u to=220u
meas tran isrc_high avg i(vx) from=240u to=250u
meas tran isnk_low avg i(vx) from=270u to=280u
meas tran dump_sourcing avg v(dump_bias) from=90u to=100u
meas tran dump_sinking avg v(dump_bias) from=210u to=220u
meas tran vcm_end avg v(vcm) from=210u to=220u
meas tran ibias avg i(vbias) from=210u to=220u
meas tran iss avg i(vss) from=210u to=220u
meas tran vdd_end avg v(avdd_bias) from=210u to=220u
* output devices, least voltage across each once settled, every phase
let pout_v = v(xss.spout) - v(xss.pc)
let nout_v = v(xss.nc) - v(xss.snout)
meas tran pout_vsd_v min pout_v from=90u to=280u
meas tran nout_vds_v min nout_v from=90u to=280u
let full_100 = (isrc_100 - isnk_100) / 2
let full_10 = (isrc_10 - isnk_10) / 2
let ratio = full_100 / full_10
let isrc_100_na = isrc_100 * 1e9
let isnk_100_na = -isnk_100 * 1e9
let isrc_10_na = isrc_10 * 1e9
let isnk_10_na = -isnk_10 * 1e9
let half = vdd_end / 2
let vcm_err_mv = (vcm_end - half) * 1e3
let dump_sourcing_mv = (dump_sourcing - vcm_end) * 1e3
let dump_sinking_mv = (dump_sinking - vcm_end) * 1e3
let dump_err_mv = dump_sourcing_mv
if abs(dump_sinking_mv) > abs(dump_sourcing_mv)
  let dump_err_mv = dump_sinking_mv
end
let source_drift = abs(isrc_high / isrc_100 - 1)
let sink_drift = abs(isnk_low / isnk_100 - 1)
let compliance_pct = max(source_drift, sink_drift) * 100
let ibias_ua = -ibias * 1e6
let iss_ua = -iss * 1e6
echo "ratio = $&ratio"
echo "isrc_100_na = $&isrc_100_na"
echo "isnk_100_na = $&isnk_100_na"
echo "isrc_10_na = $&isrc_10_na"
echo "isnk_10_na = $&isnk_10_na"
echo "vcm_err_mv = $&vcm_err_mv"
echo "dump_sourcing_mv = $&dump_sourcing_mv"
echo "dump_sinking_mv = $&dump_sinking_mv"
echo "dump_err_mv = $&dump_err_mv"
echo "compliance_pct = $&compliance_pct"
echo "ibias_ua = $&ibias_ua"
echo "iss_ua = $&iss_ua"
echo "pout_vsd_v = $&pout_vsd_v"
echo "nout_vds_v = $&nout_vds_v"
.endc

.end
