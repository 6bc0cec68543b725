* COUNT READOUT
* Charge on C_int is read from its plates just before the window's first and last edges.
* C_int at the run's corner comes from a replica of one of its four units, because the drawn core's
* extracted netlist renames the integrator's capacitors.
* Both plates sit on vss, so the replica has a DC path and adds no node that floats.
xcint_unit 0 0 cap_cmim w=57.75u l=57.75u
.csparam tstart={tstart} tend={tend} tstop={tstop} window={window} full_scale_na={full_scale_na}
.csparam amp_mv={amp_mv} lead_deg={lead_deg} rs={rs} rm={rm} cm={cm} iref_na={iref_na}
.save v(dvdd) v(done) v(xchannel.ca) v(xchannel.cb) i(vavdd)
+ v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.control
tran 1u $&tstop
rusage time accept rejected traniter
let last = length(time) - 1
let count = 0
let bit = 0
while bit < 13
  let count = count + (v(count{$&bit})[last] gt 0.5*v(dvdd)[last]) * 2^bit
  let bit = bit + 1
end
let count = count - (v(count13)[last] gt 0.5*v(dvdd)[last]) * 8192
let done_state = v(done)[last] gt 0.5*v(dvdd)[last]
let before_start = tstart - 30n
let before_end = tend - 30n
let plates = v(xchannel.ca) - v(xchannel.cb)
meas tran charge_start_v find plates at=$&before_start
meas tran charge_end_v find plates at=$&before_end
meas tran avdd_avg avg i(vavdd) from=$&tstart to=$&tend
* C_int at the run's corner, so the residue is read with the capacitance that holds it
let c_int_f = 4*@c.xcint_unit.c1[capacitance]
let avdd_ua = -avdd_avg*1e6
echo "done = $&done_state"
echo "count = $&count"
echo "charge_start_v = $&charge_start_v"
echo "charge_end_v = $&charge_end_v"
echo "c_int_f = $&c_int_f"
echo "window = $&window"
echo "full_scale_na = $&full_scale_na"
echo "iref_na = $&iref_na"
echo "amp_mv = $&amp_mv"
echo "lead_deg = $&lead_deg"
echo "rs = $&rs"
echo "rm = $&rm"
echo "cm = $&cm"
echo "avdd_ua = $&avdd_ua"
.endc
