* integrator loop gain with one bridge pair on, Middlebrook probe at the OTA output

.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/switches.spice
.include ../spice/comparator.spice
.include ../spice/source_sink.spice

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vphi1 phi1s 0 {dvdd}
vphi2 phi2s 0 0
vrst rsts 0 0
vclk clks 0 {dvdd}
vsteer steers 0 {dvdd}
vrange ranges 0 0

* 100 NA ELECTRODE AT X
iiref_a avdd iref_a 100n
ciref_a iref_a 0 1p
xbias_a avdd 0 iref_a vcm_a vcmf_a vcmref_a dump_a iota_a isrc_a isnk_a gsrc_a gsnk_a bias
vota_a avdd_a 0 {vdd}
xint_a avdd_a 0 x_a drv_a ca_a cb_a vcmf_a iota_a integrator
xsw_a avdd dvdd 0 x_a out_a ca_a cb_a phi1_a phi2_a rst_a switches
rphi1_a phi1s phi1_a 1k
rphi2_a phi2s phi2_a 1k
rrst_a rsts rst_a 1k
vz_a out_a drv_a dc 0 ac 0
iz_a 0 out_a dc 0 ac 0
xcmp_a avdd dvdd 0 out_a vcmref_a clk_a below_a comparator
rclk_a clks clk_a 1k
rbelow_a below_a 0 1g
* Source and sink both steered to x, so their difference flows through the operating-point resistor.
xss_a avdd dvdd 0 x_a dump_a isrc_a isnk_a gsrc_a gsnk_a steer_a steer_a range_a source_sink
rsteer_a steers steer_a 1k
rrange_a ranges range_a 1k
xrop_a out_a x_a 0 rhigh w=0.5u l=34u b=9                ; 1 MOhm, operating point only
rs_a x_a em_a 100k
rm_a em_a we_a 1meg
cm_a em_a we_a 100p
* The working electrode follows vcm, as in the channel benches. Returned to the filtered vcmf
* instead, 100 pF against its 0.5 pF carried x onto the OTA's other input and took the loop gain away.
ewe_a we_a 0 vcm_a 0 1

* 10 NA ELECTRODE AT X
iiref_b avdd iref_b 100n
ciref_b iref_b 0 1p
xbias_b avdd 0 iref_b vcm_b vcmf_b vcmref_b dump_b iota_b isrc_b isnk_b gsrc_b gsnk_b bias
vota_b avdd_b 0 {vdd}
xint_b avdd_b 0 x_b drv_b ca_b cb_b vcmf_b iota_b integrator
xsw_b avdd dvdd 0 x_b out_b ca_b cb_b phi1_b phi2_b rst_b switches
rphi1_b phi1s phi1_b 1k
rphi2_b phi2s phi2_b 1k
rrst_b rsts rst_b 1k
vz_b out_b drv_b dc 0 ac 0
iz_b 0 out_b dc 0 ac 0
xcmp_b avdd dvdd 0 out_b vcmref_b clk_b below_b comparator
rclk_b clks clk_b 1k
rbelow_b below_b 0 1g
* Source and sink both steered to x, so their difference flows through the operating-point resistor.
xss_b avdd dvdd 0 x_b dump_b isrc_b isnk_b gsrc_b gsnk_b steer_b steer_b range_b source_sink
rsteer_b steers steer_b 1k
rrange_b ranges range_b 1k
xrop_b out_b x_b 0 rhigh w=0.5u l=34u b=9
rs_b x_b em_b 1meg
rm_b em_b we_b 10meg
cm_b em_b we_b 10p
ewe_b we_b 0 vcm_b 0 1

* NOTHING AT X
iiref_c avdd iref_c 100n
ciref_c iref_c 0 1p
xbias_c avdd 0 iref_c vcm_c vcmf_c vcmref_c dump_c iota_c isrc_c isnk_c gsrc_c gsnk_c bias
vota_c avdd_c 0 {vdd}
xint_c avdd_c 0 x_c drv_c ca_c cb_c vcmf_c iota_c integrator
xsw_c avdd dvdd 0 x_c out_c ca_c cb_c phi1_c phi2_c rst_c switches
rphi1_c phi1s phi1_c 1k
rphi2_c phi2s phi2_c 1k
rrst_c rsts rst_c 1k
vz_c out_c drv_c dc 0 ac 0
iz_c 0 out_c dc 0 ac 0
xcmp_c avdd dvdd 0 out_c vcmref_c clk_c below_c comparator
rclk_c clks clk_c 1k
rbelow_c below_c 0 1g
* Source and sink both steered to x, so their difference flows through the operating-point resistor.
xss_c avdd dvdd 0 x_c dump_c isrc_c isnk_c gsrc_c gsnk_c steer_c steer_c range_c source_sink
rsteer_c steers steer_c 1k
rrange_c ranges range_c 1k
xrop_c out_c x_c 0 rhigh w=0.5u l=34u b=9

* OTA TRANSCONDUCTANCE
* The inductor closes the loop at DC only. The input is driven and the output
* held at AC ground through 1 F, and vgm_out reads the short-circuit current.
iiref_g avdd iref_g 100n
ciref_g iref_g 0 1p
xbias_g avdd 0 iref_g vcm_g vcmf_g vcmref_g dump_g iota_g avdd 0 avdd 0 bias ; spare references to the rails
vota_g avdd_g 0 {vdd}
xint_g avdd_g 0 x_g out_g 0 0 vcmf_g iota_g integrator
lfb_g out_g x_g 1meg
vgm_in gm_in 0 dc 0 ac 1
cgm_in gm_in x_g 1
cgm_out out_g gm_out 1
vgm_out gm_out 0 dc 0

* OPERATING POINT
* The loops close at DC only through the 1 MOhm resistors, and at tt gmin and source stepping
* both fail from a zero start once the comparator has its input filters, so out and x start at vdd/2.
* At tt, gmin and source stepping still fail in the 100 nA case unless every node has a path to ground,
* so 1 TOhm shunts are added. They carry under 3.3 pA, far below the 10 nA range, and move no pole.
.option rshunt=1e12
.nodeset v(x_a)={vdd/2} v(x_b)={vdd/2} v(x_c)={vdd/2} v(out_a)={vdd/2} v(out_b)={vdd/2} v(out_c)={vdd/2}
* At fast, gmin stepping drove the bias dividers past the vmax of their rhigh, so vcm and vcmf start at vdd/2 too.
.nodeset v(vcm_a)={vdd/2} v(vcm_b)={vdd/2} v(vcm_c)={vdd/2} v(vcm_g)={vdd/2}
.nodeset v(vcmf_a)={vdd/2} v(vcmf_b)={vdd/2} v(vcmf_c)={vdd/2} v(vcmf_g)={vdd/2}

.control
save v(x_a) v(x_b) v(x_c) v(out_a) v(out_b) v(out_c) v(drv_a) v(drv_b) v(drv_c)
+ v(vcmf_a) v(vcmf_b) v(vcmf_c)
+ i(vz_a) i(vz_b) i(vz_c) i(vota_c) i(vgm_out)
op
let ota_ua = -i(vota_c)*1e6
let out_op = (v(out_a) - v(vcmf_a))*1e3
let x_op = (v(x_a) - v(vcmf_a))*1e3
foreach case b c
  let out_case = (v(out_$case) - v(vcmf_$case))*1e3
  let x_case = (v(x_$case) - v(vcmf_$case))*1e3
  if abs(out_case) > abs(out_op)
    let out_op = out_case
  end
  if abs(x_case) > abs(x_op)
    let x_op = x_case
  end
end
let out_op_mv = out_op
let x_op_mv = x_op
echo "out_op_mv = $&out_op_mv"
echo "x_op_mv = $&x_op_mv"
echo "ota_ua = $&ota_ua"

* voltage injection
alter vz_a acmag=1
alter vz_b acmag=1
alter vz_c acmag=1
ac dec 20 10 1g
let tv_a = -v(drv_a)/v(out_a)
let tv_b = -v(drv_b)/v(out_b)
let tv_c = -v(drv_c)/v(out_c)
let gmv = mag(i(vgm_out))*1e6
meas ac gm_low find gmv at=1k
echo "gm_us = $&gm_low"
set vplot = $curplot

* current injection
alter vz_a acmag=0
alter vz_b acmag=0
alter vz_c acmag=0
alter iz_a acmag=1
alter iz_b acmag=1
alter iz_c acmag=1
ac dec 20 10 1g

let phase_margin_deg = 360
let ugf_mhz = 0
foreach case a b c
  let ti = i(vz_$case)/(1 - i(vz_$case))
  let tv = {$vplot}.tv_$case
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_$case when loop_db=0 fall=last
  meas ac ph_$case find loop_deg at=ugf_$case
  let pm_$case = 180 + ph_$case
  let f_$case = ugf_$case/1e6
  if pm_$case < phase_margin_deg
    let phase_margin_deg = pm_$case
  end
  if f_$case > ugf_mhz
    let ugf_mhz = f_$case
  end
end
let pm_100n_deg = pm_a
let pm_10n_deg = pm_b
let pm_open_deg = pm_c
let ugf_100n_mhz = f_a
let ugf_10n_mhz = f_b
let ugf_open_mhz = f_c

echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_100n_deg = $&pm_100n_deg"
echo "pm_10n_deg = $&pm_10n_deg"
echo "pm_open_deg = $&pm_open_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_100n_mhz = $&ugf_100n_mhz"
echo "ugf_10n_mhz = $&ugf_10n_mhz"
echo "ugf_open_mhz = $&ugf_open_mhz"
.endc
.end
