.subckt source_sink avdd dvdd vss x dump isrc isnk gsrc gsnk up dn rng

* SOURCE REFERENCE
xrpref avdd spref vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, 150 mV at 100 nA
xmpref isrc isrc spref avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ gm/ID 12, gm R = 1.8

* SOURCE BRANCH GATES
* A column of its own sets the branch gates one strong-inversion diode below avdd, less the same
* 150 mV as the output's degeneration. The diode's overdrive and the branches' follow the corners
* together, so xmpout keeps 0.33 to 0.39 V at every corner and crossing. Lifts below the reference
* gate, an rhigh drop and a diode, left 0.18 V at fast or stopped whole-channel runs (doc/failures.md).
xrpgate avdd spgate vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmpgate gsrc gsrc spgate avdd sg13_hv_pmos w=0.5u l=40u ng=1 $ overdrive 0.71 V at tt, 0.49 V above the branches'

* SOURCE OUTPUT
xrpout avdd spout vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmpout pc isrc spout avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ as the reference

* source branches
* Long devices in strong inversion (gm/ID 7), because the range ratio rests on the split
* and a 0.6% branch sigma needs 24 um2. The nine coarse branches are one device of nine fingers.
* Branches of twice the width and length halve the split sigma, but with the earlier rhigh lift
* their gates then took about 20 us instead of 9 us to recover from a 0.3 V step on x, and the
* ranges bench's compliance figure rose from 0.005% to 0.0185%.
xmpbf pf gsrc pc avdd sg13_hv_pmos w=0.5u l=48u ng=1 $ fine branch
xmpbc pcs gsrc pc avdd sg13_hv_pmos w=4.5u l=48u ng=9 $ nine coarse branches, one finger each

* range switches, static within a conversion
* On the 100 nA range the coarse branches join the fine one, so one pair steers all ten.
xmpcr pf rngh pcs avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ coarse to the steered node, 100 nA range
xmpcd dump rnghb pcs avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ coarse to the dump, 10 nA range

* source steering
xmpx x gpx pf avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small, for little charge on x
xmpd dump gpd pf avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as the x switch
* A half-size dummy on x, driven against the x switch, takes back its gate charge.
xmpxd x gpd x avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 $ half the x switch

* SINK REFERENCE
xrnref snref vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, 150 mV at 100 nA
xmnref isnk isnk snref vss sg13_hv_nmos w=2.2u l=16u ng=1 $ gm/ID 12, gm R = 1.8, four times the gate area for a 0.6% pair

* SINK BRANCH GATES
* As at the source, xmnout keeps 0.33 to 0.34 V at every corner and crossing.
xrngate sngate vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmngate gsnk gsnk sngate vss sg13_hv_nmos w=0.5u l=72u ng=1 $ overdrive 0.64 V at tt, 0.42 V above the branches'

* SINK OUTPUT
xrnout snout vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmnout nc isnk snout vss sg13_hv_nmos w=2.2u l=16u ng=1 $ as the reference

* sink branches
* As the source branches, gm/ID 9, for a 1% branch sigma.
xmnbf nf gsnk nc vss sg13_hv_nmos w=0.5u l=80u ng=1 $ fine branch
xmnbc ncs gsnk nc vss sg13_hv_nmos w=4.5u l=80u ng=9 $ nine coarse branches, one finger each

* range switches, static within a conversion
xmncr nf rnghb ncs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ coarse to the steered node, 100 nA range
xmncd dump rngh ncs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ coarse to the dump, 10 nA range

* sink steering
xmnx x dnh nf vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small, for little charge on x
xmnd dump dnhb nf vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the x switch
xmnxd x dnhb x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half the x switch

* UP-SHIFTERS
xmupip upb up dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 $ dvdd inverter
xmupin upb up vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dvdd inverter
xmupna uphb up vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, overcomes the latch at dvdd 1.08 V
xmupnb uph upb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, as above
xmuppa uphb uph avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, loses to the nmos at avdd 3.6 V
xmuppb uph uphb avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, as above
xmdnip dnb dn dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 $ dvdd inverter
xmdnin dnb dn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dvdd inverter
xmdnna dnhb dn vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, overcomes the latch at dvdd 1.08 V
xmdnnb dnh dnb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, as above
xmdnpa dnhb dnh avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, loses to the nmos at avdd 3.6 V
xmdnpb dnh dnhb avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, as above
xmrngip rngb rng dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 $ dvdd inverter
xmrngin rngb rng vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dvdd inverter
xmrngna rnghb rng vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, overcomes the latch at dvdd 1.08 V
xmrngnb rngh rngb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, as above
xmrngpa rnghb rngh avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, loses to the nmos at avdd 3.6 V
xmrngpb rngh rnghb avdd avdd sg13_hv_pmos w=0.45u l=4u ng=1 $ weak, as above

* SOURCE GATE INVERTERS
* Break before make comes from the shifter itself. Its falling node is pulled down by a wide
* nmos and its rising node follows only after, through a weak pmos, so a switch whose gate
* follows a falling node turns off some ns before its partner turns on.
* The sink switches take the shifter nodes directly, the source switches through one inverter.
* Cross-coupled steering latches are avoided, because Newton diverged in them as they regenerated.
xmgpxp gpx uph avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ x switch on while up
xmgpxn gpx uph vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmgpdp gpd uphb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ dump switch on while not up
xmgpdn gpd uphb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* BRANCH GATE DECOUPLING
* The steering edges couple into the branch gates through the stacks; these keep the kick off.
xmpdec avdd gsrc avdd avdd sg13_hv_pmos w=10u l=10u ng=1 $ gate capacitor, inverted, 0.42 to 0.45 pF
xmndec vss gsnk vss vss sg13_hv_nmos w=10u l=10u ng=1 $ gate capacitor, inverted, 0.40 to 0.43 pF

.ends
