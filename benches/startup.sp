startup: bias currents and vcm after the supplies ramp from zero

.include ../spice/bias.spice
.include ../spice/source_sink.spice
.include ../spice/integrator.spice

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 10u {vdd})
vdig dvdd 0 pwl(0 0 10u {dvdd})
iref avdd iref pwl(0 0 10u 100n)

* LOADS
* The integrator sits in unity feedback, as during reset, with its plates on its output.
xintegrator avdd 0 follow follow follow follow vcmf iota_load integrator
vx x 0 pwl(0 0 10u {vdd/2})

xbias avdd 0 iref vcm vcmf dump iota isrc_bias isnk_bias bias
xss avdd dvdd 0 x dump isrc isnk up dn rng source_sink
viota iota_load iota 0
visrc isrc isrc_bias 0
visnk isnk_bias isnk 0

* LOGIC
* source on x, sink on the dump, 100 nA range
vup up_drive 0 pwl(0 0 10u {dvdd})
rup up_drive up 1k
rdn 0 dn 1k
rrng 0 rng 1k

.control
save i(viota) i(visrc) i(visnk) v(vcm)
tran 100n 300u
let last = length(time) - 1
let iota_error = abs(i(viota) / i(viota)[last] - 1)
let isrc_error = abs(i(visrc) / i(visrc)[last] - 1)
let isnk_error = abs(i(visnk) / i(visnk)[last] - 1)
let vcm_error = abs(v(vcm) / v(vcm)[last] - 1)
meas tran iota_settle when iota_error=0.01 cross=last
meas tran isrc_settle when isrc_error=0.01 cross=last
meas tran isnk_settle when isnk_error=0.01 cross=last
meas tran vcm_settle when vcm_error=0.01 cross=last
let settle_iota_us = iota_settle * 1e6
let settle_isrc_us = isrc_settle * 1e6
let settle_isnk_us = isnk_settle * 1e6
let settle_vcm_us = vcm_settle * 1e6
let settle_us = max(vecmax(settle_iota_us), vecmax(settle_isrc_us))
let settle_us = max(settle_us, max(vecmax(settle_isnk_us), vecmax(settle_vcm_us)))
let iota_ua = i(viota)[last] * 1e6
let isrc_na = i(visrc)[last] * 1e9
let isnk_na = i(visnk)[last] * 1e9
echo "settle_iota_us = $&settle_iota_us"
echo "settle_isrc_us = $&settle_isrc_us"
echo "settle_isnk_us = $&settle_isnk_us"
echo "settle_vcm_us = $&settle_vcm_us"
echo "settle_us = $&settle_us"
echo "iota_ua = $&iota_ua"
echo "isrc_na = $&isrc_na"
echo "isnk_na = $&isnk_na"
.endc

.end
