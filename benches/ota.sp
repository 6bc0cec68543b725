OTA transconductance, out held at avdd/2, 0.5 uA on ibias
.include ../spice/integrator.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vvcmf vcmf 0 {vdd/2}
iibias ibias 0 0.5u

* DEVICE UNDER TEST
* The plates go to ground, because C_int has no DC path of its own.
vin x vcmf dc 0 ac 1
vout out 0 dc {vdd/2} ac 0
xdut avdd 0 x out 0 0 vcmf ibias integrator

.control
ac lin 1 1k 1k
let gm_us = mag(i(vout))*1e6
echo "gm_us = $&gm_us"
.endc
.end
