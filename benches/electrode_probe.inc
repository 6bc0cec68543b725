* ELECTRODE PROBE
* Writes the electrode and bridge nodes for benches/electrode_charge.py. Included after the count readout.
.save v(we) v(membrane) v(ce) v(vcm) v(xchannel.phi1) v(xchannel.phi2)
.control
write electrode.raw v(we) v(membrane) v(ce) v(vcm) v(xchannel.phi1) v(xchannel.phi2)
echo "tstart = $&tstart"
.endc
