* switch driver dead time between phi1 and phi2

.include ../spice/integrator.spice
.include ../spice/switches.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcmf vcmf 0 {vdd/2}
iibias ibias 0 0.5u

* LOGIC INPUTS
* Complementary phases with a 1 ns gap, so the dead time comes from the drivers.
vphi1 phi1s 0 pulse(0 {dvdd} 200n 0.5n 0.5n 998n 2000n)
vphi2 phi2s 0 pulse(0 {dvdd} 1200n 0.5n 0.5n 998n 2000n)
vrst rsts 0 pulse({dvdd} 0 100n 0.5n 0.5n 10u 20u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k
rrst rsts rst 1k

* DEVICE UNDER TEST
xint avdd 0 x out ca cb vcmf ibias integrator
xsw avdd dvdd 0 x out ca cb phi1 phi2 rst switches

* SWITCH THRESHOLD REPLICA
* A copy of a bridge switch with its source at vcm, run at 100 nA per square,
* gives the gate voltage at which a switch starts to conduct.
vrep srep 0 {vdd/2}
irep 0 grep 444n
xrep grep grep srep 0 sg13_hv_nmos w=2u l=0.45u ng=1

.control
save v(xsw.g1) v(xsw.g2) v(xsw.gr) v(grep) v(ca) v(cb)
tran 0.1n 4.5u
let off1 = v(xsw.g1) - v(grep)
let off2 = v(xsw.g2) - v(grep)
meas tran t12_off when off1=0 fall=1 td=3.1u
meas tran t12_on when off2=0 rise=1 td=3.1u
meas tran t21_off when off2=0 fall=1 td=2.1u
meas tran t21_on when off1=0 rise=1 td=2.1u
meas tran vth_sw find v(grep) at=4u
meas tran reset_gate find v(xsw.gr) at=90n
meas tran run_gate find v(xsw.gr) at=4u
let dead_12_ns = (t12_on - t12_off)*1e9
let dead_21_ns = (t21_on - t21_off)*1e9
let dead_min_ns = dead_12_ns
let dead_max_ns = dead_12_ns
if dead_21_ns < dead_min_ns
  let dead_min_ns = dead_21_ns
end
if dead_21_ns > dead_max_ns
  let dead_max_ns = dead_21_ns
end
echo "dead_12_ns = $&dead_12_ns"
echo "dead_21_ns = $&dead_21_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "vth_sw_v = $&vth_sw"
echo "reset_gate_v = $&reset_gate"
echo "run_gate_v = $&run_gate"
.endc
.end
