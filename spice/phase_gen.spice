* PHASE GEN
* Transistor view of rtl/phase_gen.sv from the kit's standard cells
.subckt phase_gen dvdd vss phi phi1 phi2
xinvert phi_n phi dvdd vss sg13g2_inv_1
xfirst phi1 phi_n phi2 dvdd vss sg13g2_nor2_1
xsecond phi2 phi phi1 dvdd vss sg13g2_nor2_1
.ends
