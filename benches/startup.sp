startup: bias currents and the references after the supplies ramp from zero

.include ../spice/bias.spice
.include ../spice/source_sink.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 10u {vdd})
vdig dvdd 0 pwl(0 0 10u {dvdd})
iref avdd iref pwl(0 0 10u 100n)
ciref iref 0 1p $ as in the conversion benches

* LOADS
* The integrator sits in unity feedback, as during reset, with its plates on its output.
* The comparator holds its clock high, so it rests in precharge and its reference input draws no charge.
xintegrator avdd 0 follow follow follow follow vcmf iota_load integrator
xcomparator avdd dvdd 0 follow vcmref clk below comparator
cwire_vcmref vcmref 0 30f
rclk dvdd clk 1k
vx x 0 pwl(0 0 10u {vdd/2})

xbias avdd 0 iref vcm vcmf vcmref dump iota isrc_bias isnk_bias gsrc_bias gsnk_bias bias
xss avdd dvdd 0 x dump isrc isnk gsrc gsnk up dn rng source_sink
viota iota_load iota 0
visrc isrc isrc_bias 0
visnk isnk_bias isnk 0
vgsrc gsrc gsrc_bias 0
vgsnk gsnk_bias gsnk 0

* LOGIC
* source on x, sink on the dump, 100 nA range
vup up_drive 0 pwl(0 0 10u {dvdd})
rup up_drive up 1k
rdn 0 dn 1k
rrng 0 rng 1k

* The bias nodes carry a few nA in the first microseconds of the ramp, so their charge is below the
* default charge tolerance of 1e-14 C, and the step control loses them.
.option chgtol=1e-16

.control
save i(viota) i(visrc) i(visnk) i(vgsrc) i(vgsnk) v(vcm) v(vcmf) v(vcmref) v(avdd)
tran 100n 300u
let last = length(time) - 1

* CURRENTS WITHIN 1%
let iota_error = abs(i(viota) / i(viota)[last] - 1)
let isrc_error = abs(i(visrc) / i(visrc)[last] - 1)
let isnk_error = abs(i(visnk) / i(visnk)[last] - 1)
meas tran iota_settle when iota_error=0.01 cross=last
meas tran isrc_settle when isrc_error=0.01 cross=last
meas tran isnk_settle when isnk_error=0.01 cross=last
let gsrc_error = abs(i(vgsrc) / i(vgsrc)[last] - 1)
let gsnk_error = abs(i(vgsnk) / i(vgsnk)[last] - 1)
meas tran gsrc_settle when gsrc_error=0.01 cross=last
meas tran gsnk_settle when gsnk_error=0.01 cross=last

* REFERENCES WITHIN 0.5 MV
let vcm_error = abs(v(vcm) - v(vcm)[last])
let vcmf_error = abs(v(vcmf) - v(vcmf)[last])
let vcmref_error = abs(v(vcmref) - v(vcmref)[last])
meas tran vcm_settle when vcm_error=0.5m cross=last
meas tran vcmf_settle when vcmf_error=0.5m cross=last
meas tran vcmref_settle when vcmref_error=0.5m cross=last

let settle_iota_us = iota_settle * 1e6
let settle_isrc_us = isrc_settle * 1e6
let settle_isnk_us = isnk_settle * 1e6
let settle_gsrc_us = gsrc_settle * 1e6
let settle_gsnk_us = gsnk_settle * 1e6
let settle_vcm_us = vcm_settle * 1e6
let settle_vcmf_us = vcmf_settle * 1e6
let settle_vcmref_us = vcmref_settle * 1e6
let settle_us = max(vecmax(settle_iota_us), vecmax(settle_isrc_us))
let settle_us = max(settle_us, max(vecmax(settle_isnk_us), vecmax(settle_vcm_us)))
let settle_us = max(settle_us, max(vecmax(settle_vcmf_us), vecmax(settle_vcmref_us)))
let settle_us = max(settle_us, max(vecmax(settle_gsrc_us), vecmax(settle_gsnk_us)))
let first_settle_us = min(vecmin(settle_iota_us), vecmin(settle_isrc_us))
let first_settle_us = min(first_settle_us, min(vecmin(settle_isnk_us), vecmin(settle_vcm_us)))
let first_settle_us = min(first_settle_us, min(vecmin(settle_vcmf_us), vecmin(settle_vcmref_us)))
let first_settle_us = min(first_settle_us, min(vecmin(settle_gsrc_us), vecmin(settle_gsnk_us)))
let iota_ua = i(viota)[last] * 1e6
let isrc_na = i(visrc)[last] * 1e9
let isnk_na = i(visnk)[last] * 1e9
let gsrc_na = i(vgsrc)[last] * 1e9
let gsnk_na = i(vgsnk)[last] * 1e9
let vcm_mv = (v(vcm)[last] - v(avdd)[last]/2) * 1e3
let vcmf_mv = (v(vcmf)[last] - v(avdd)[last]/2) * 1e3
let vcmref_mv = (v(vcmref)[last] - v(avdd)[last]/2) * 1e3
echo "settle_iota_us = $&settle_iota_us"
echo "settle_isrc_us = $&settle_isrc_us"
echo "settle_isnk_us = $&settle_isnk_us"
echo "settle_gsrc_us = $&settle_gsrc_us"
echo "settle_gsnk_us = $&settle_gsnk_us"
echo "settle_vcm_us = $&settle_vcm_us"
echo "settle_vcmf_us = $&settle_vcmf_us"
echo "settle_vcmref_us = $&settle_vcmref_us"

* Every quantity starts far from its final value, so a settle time at zero means a failed meas.
if first_settle_us le 0
  echo "a settle time was not found"
else
  echo "settle_us = $&settle_us"
end
echo "iota_ua = $&iota_ua"
echo "isrc_na = $&isrc_na"
echo "isnk_na = $&isnk_na"
echo "gsrc_na = $&gsrc_na"
echo "gsnk_na = $&gsnk_na"
echo "vcm_mv = $&vcm_mv"
echo "vcmf_mv = $&vcmf_mv"
echo "vcmref_mv = $&vcmref_mv"
.endc

.end
