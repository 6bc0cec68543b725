ranges_op: operating point of source and sink, output devices, lifts, branch headroom and decoupling

.include ../spice/bias.spice
.include ../spice/source_sink.spice

* Reads device quantities by name, so it runs on the schematic (signoff sim --schematic).

* SUPPLIES
vbias avdd_bias 0 {vdd}
vss avdd_ss 0 {vdd}
vdig dvdd 0 {dvdd}

* REFERENCE AND LOADS
iref avdd_bias iref 100n
viota iota 0 {vdd-1.5}
vdump dump 0 {vdd/2}
vx x 0 {vdd/2+0.3}

xbias avdd_bias 0 iref vcm vcmf vcmref dump iota isrc isnk gsrc gsnk bias
xss avdd_ss dvdd 0 x dump isrc isnk gsrc gsnk up dn rng source_sink

* LOGIC
* Both polarities steer all ten branches into x on the 100 nA range.
vup up 0 {dvdd}
vdn dn 0 {dvdd}
vrng rng 0 0

.control
* source, with x 0.3 V towards avdd
op
let pout_vsd_v = v(xss.spout) - v(xss.pc)
let pout_vdsat_v = @n.xss.xmpout.nsg13_hv_pmos[vdss]
let plift_v = v(isrc) - v(gsrc)
let pbranch_margin_v = v(xss.pc) - v(xss.pcs) - @n.xss.xmpbc.nsg13_hv_pmos[vdss]
let pdec_pf = @n.xss.xmpdec.nsg13_hv_pmos[cgg] * 1e12
echo "pout_vsd_v = $&pout_vsd_v"
echo "pout_vdsat_v = $&pout_vdsat_v"
echo "plift_v = $&plift_v"
echo "pbranch_margin_v = $&pbranch_margin_v"
echo "pdec_pf = $&pdec_pf"
* sink, with x 0.3 V towards vss
let x_sink = v(avdd_bias) / 2 - 0.3
alter vx dc = $&x_sink
op
let nout_vds_v = v(xss.nc) - v(xss.snout)
let nout_vdsat_v = @n.xss.xmnout.nsg13_hv_nmos[vdss]
let nlift_v = v(gsnk) - v(isnk)
let nbranch_margin_v = v(xss.ncs) - v(xss.nc) - @n.xss.xmnbc.nsg13_hv_nmos[vdss]
let ndec_pf = @n.xss.xmndec.nsg13_hv_nmos[cgg] * 1e12
echo "nout_vds_v = $&nout_vds_v"
echo "nout_vdsat_v = $&nout_vdsat_v"
echo "nlift_v = $&nlift_v"
echo "nbranch_margin_v = $&nbranch_margin_v"
echo "ndec_pf = $&ndec_pf"
.endc

.end
