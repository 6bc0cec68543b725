Comparator decisions, delay, supply current and kickback
.include ../spice/comparator.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}

* CLOCK
* It starts high, so the operating point is a precharge.
vclk clk_source 0 pulse({dvdd} 0 1.953125u 5n 5n 1.948125u 3.90625u)
rclk clk_source clk 1k

* INPUTS
* Both inputs see a 100 kOhm || 20 pF stand-in for the integrator output. Each step of in is
* pre-emphasised for 1 us, so the 2 us time constant has settled exactly before the next decision.
* The comparator's own input filter holds 0.25 pF of the 20 pF.
vstep step mid pwl(
+ 0.0000u 0.5000m 2.3531u 0.5000m 2.3581u -2.0415m 3.3531u -2.0415m
+ 3.3581u -0.5000m 6.2594u -0.5000m 6.2644u 2.0415m 7.2594u 2.0415m
+ 7.2644u 0.5000m 10.1656u 0.5000m 10.1706u -2.0415m 11.1656u -2.0415m
+ 11.1706u -0.5000m 14.0719u -0.5000m 14.0769u 2.0415m 15.0719u 2.0415m
+ 15.0769u 0.5000m 21.8844u 0.5000m 21.8894u -2.0415m 22.8844u -2.0415m
+ 22.8894u -0.5000m 29.6969u -0.5000m 29.7019u 2.0415m 30.6969u 2.0415m
+ 30.7019u 0.5000m 41.4156u 0.5000m 41.4206u -2.0415m 42.4156u -2.0415m
+ 42.4206u -0.5000m 53.1344u -0.5000m 53.1394u 763.2190m 54.1344u 763.2190m
+ 54.1394u 300.0000m 57.0406u 300.0000m 57.0456u -463.7190m 58.0406u -463.7190m
+ 58.0456u -0.5000m 64.8531u -0.5000m 64.8581u -761.6775m 65.8531u -761.6775m
+ 65.8581u -300.0000m 68.7594u -300.0000m 68.7644u 463.7190m 69.7594u 463.7190m
+ 69.7644u 0.5000m
+ )
rin step in_node 100k
cin in_node 0 19.75p
rref mid ref_node 100k
cref ref_node 0 19.75p
vpin_in in_node in_pin dc 0 ac 1
vpin_ref ref_node ref_pin dc 0

xdut avdd dvdd 0 in_pin ref_pin clk below comparator
cload below 0 5f

.control
set noaskquit

* INPUT CAPACITANCE IN PRECHARGE
ac lin 1 100meg 100meg
let cin_ff = abs(imag(i(vpin_in))) / (2 * pi * 100e6) * 1e15
echo "cin_ff = $&cin_ff"

* TRANSIENT
save v(below) v(in_pin) v(ref_pin) v(mid) v(dvdd) i(vavdd) i(vdvdd) i(vpin_in)
tran 1n 80.1u 0 10n

* in - ref in mV at each falling edge
set levels = ( 0.5 -0.5 0.5 -0.5 0.5 0.5 -0.5 -0.5 0.5 0.5 0.5 -0.5 -0.5 -0.5 300 -0.5 -0.5 -300 0.5 0.5 )
let period = 3.90625e-6
let half = period / 2
let rail = mean(v(dvdd))
let high = 0.9 * rail
let low = 0.1 * rail

* PER DECISION
let errors = 0
let delay = 0
let kick = 0
let charge = 0
let k = 0
foreach level $levels
  let fall = half + k * period + 2.5e-9
  let rise = fall + half
  let registered = rise - 20e-9
  let held = fall + period - 20e-9
  let want = rail * ($level lt 0)

  * decision held from the registering edge to the next evaluation
  meas tran hold_max max v(below) from=$&registered to=$&held
  meas tran hold_min min v(below) from=$&registered to=$&held
  let wrong = (want gt 0) * (hold_min lt 0.5 * rail) + (want eq 0) * (hold_max gt 0.5 * rail)
  let errors = errors + wrong

  * settling to within 10% of dvdd, glitches included
  meas tran out_max max v(below) from=$&fall to=$&registered
  meas tran out_min min v(below) from=$&fall to=$&registered
  let settle = 0
  if (not wrong) and (want gt 0) and (out_min lt high)
    meas tran settle when v(below)=$&high cross=LAST from=$&fall to=$&registered
    let settle = settle - fall
  end
  if (not wrong) and (want eq 0) and (out_max gt low)
    meas tran settle when v(below)=$&low cross=LAST from=$&fall to=$&registered
    let settle = settle - fall
  end
  if settle gt delay
    let delay = settle
  end

  * glitch on in after each clock edge, against its level just before
  let edge = fall
  while edge le rise
    let start = edge - 10e-9
    let stop = edge + 300e-9
    meas tran in_start find v(in_pin) at=$&start
    meas tran in_max max v(in_pin) from=$&start to=$&stop
    meas tran in_min min v(in_pin) from=$&start to=$&stop
    meas tran moved integ i(vpin_in) from=$&start to=$&stop
    if in_max - in_start gt kick
      let kick = in_max - in_start
    end
    if in_start - in_min gt kick
      let kick = in_start - in_min
    end
    if abs(moved) gt charge
      let charge = abs(moved)
    end
    let edge = edge + half
  end
  let k = k + 1
end

* GLITCH ON REF
let first = period
let last = k * period
meas tran ref_max max v(ref_pin) from=$&first to=$&last
meas tran ref_min min v(ref_pin) from=$&first to=$&last
let kick_ref = max(abs(ref_max - mean(v(mid))), abs(ref_min - mean(v(mid))))

* SUPPLY CURRENTS OVER WHOLE CYCLES
meas tran avdd_mean avg i(vavdd) from=$&first to=$&last
meas tran dvdd_mean avg i(vdvdd) from=$&first to=$&last

let delay_ns = delay * 1e9
let iavdd_ua = -avdd_mean * 1e6
let idvdd_ua = -dvdd_mean * 1e6
let kick_mv = kick * 1e3
let kick_ref_mv = kick_ref * 1e3
let qkick_fc = charge * 1e15
echo "delay_ns = $&delay_ns"
echo "errors = $&errors"
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "kick_mv = $&kick_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "qkick_fc = $&qkick_fc"
.endc
.end
