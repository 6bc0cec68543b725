.subckt integrator avdd vss x out ca cb vcmf ibias

* BIAS STACK
* The 0.5 uA from ibias runs through two stacked diodes, giving vbp for the
* mirrors and the PMOS cascode gate at ibias itself, so no bias branch of its own.
xmb1 vbp vbp avdd avdd sg13_hv_pmos w=8u l=4u ng=1  ; gm/ID 12 at tt, L=4u for mirror accuracy
xmb2 ibias ibias vbp avdd sg13_hv_pmos w=12u l=1u ng=1  ; gm/ID 20, low vsg keeps out headroom at 2.7 V

* TAIL AND INPUT PAIR
xm0 tail vbp avdd avdd sg13_hv_pmos w=49.6u l=4u ng=6  ; 6.2x xmb1, 3.1 uA
xm1 f1 vcmf tail tail sg13_hv_pmos w=96u l=0.45u ng=12  ; gm/ID 21.5 at fast, 33 uS at 1.55 uA
xm2 f2 x tail tail sg13_hv_pmos w=96u l=0.45u ng=12  ; inverting input, as xm1

* NMOS MIRROR WITH SELF-BIASED CASCODE
* The cascode gates sit 0.27 V above the mirror gates, set by the output branch
* current in xrc. Without it xm4 sits at the edge of saturation and its gds
* diverts part of the signal current from the weak 0.18 uA cascode.
xm3 f1 gn vss vss sg13_hv_nmos w=14u l=4u ng=1  ; gm/ID 14 at 1.7 uA, L=4u for low gds
xm4 f2 gn vss vss sg13_hv_nmos w=14u l=4u ng=1  ; as xm3
xm5 gn gc f1 vss sg13_hv_nmos w=4u l=1u ng=1  ; gm/ID 25 at 0.18 uA
xm6 out gc f2 vss sg13_hv_nmos w=4u l=1u ng=1  ; as xm5
xrc gc gn vss rhigh w=0.5u l=51u b=9  ; 1.5 MOhm, 0.27 V at 0.18 uA

* PMOS CASCODED SOURCES
xm7 p1 vbp avdd avdd sg13_hv_pmos w=2.88u l=4u ng=1  ; 0.36x xmb1, 0.18 uA
xm8 p2 vbp avdd avdd sg13_hv_pmos w=2.88u l=4u ng=1  ; as xm7
xm9 gc ibias p1 avdd sg13_hv_pmos w=4.32u l=1u ng=1  ; 0.36x xmb2, same density
xm10 out ibias p2 avdd sg13_hv_pmos w=4.32u l=1u ng=1  ; as xm9

* INTEGRATING AND SUMMING CAPACITORS
* C_int is four 5 pF units in parallel, because one MIM may cover at most 5,625 um2.
* Every unit has its top plate on ca and its Metal5 plate on cb.
xcint1 ca cb cap_cmim w=57.75u l=57.75u
xcint2 ca cb cap_cmim w=57.75u l=57.75u
xcint3 ca cb cap_cmim w=57.75u l=57.75u
xcint4 ca cb cap_cmim w=57.75u l=57.75u
xcx x vss cap_cmim w=36.5u l=36.5u  ; 2 pF
.ends
