.subckt source_sink avdd dvdd vss x dump isrc isnk up dn rng

* SOURCE REFERENCE
xrpref avdd spref vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, 150 mV at 100 nA
xmpref pg pg spref avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ gm/ID 12, gm R = 1.8
* The branch gates sit one diode drop below the reference gate, so xmpout keeps 0.31 V at fast and
* 0.46 V at slow. An rhigh lift gave 0.18 to 0.47 V, because its value moves by a third over the
* corners while the gate voltages it spans do not.
xmpcas isrc isrc pg pg sg13_hv_pmos w=5u l=5u ng=1 $ lift diode, own well, 0.59 to 0.78 V

* SOURCE OUTPUT
xrpout avdd spout vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmpout pc pg spout avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ as the reference

* source branches
* Long devices in strong inversion (gm/ID 7), because the range ratio rests on the split
* and a 0.6% branch sigma needs 24 um2. The nine coarse branches are one device of nine fingers.
* Branches of twice the width and length halve the split sigma, but with the earlier rhigh lift
* their gates then took about 20 us instead of 9 us to recover from a 0.3 V step on x, and the
* ranges bench's compliance figure rose from 0.005% to 0.0185%.
xmpbf pf isrc pc avdd sg13_hv_pmos w=0.5u l=48u ng=1 $ fine branch
xmpbc pcs isrc pc avdd sg13_hv_pmos w=4.5u l=48u ng=9 $ nine coarse branches, one finger each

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
xmnref ng ng snref vss sg13_hv_nmos w=2.2u l=16u ng=1 $ gm/ID 12, gm R = 1.8, four times the gate area for a 0.6% pair
* As at the source, xmnout keeps 0.28 V at fast and 0.44 V at slow. The lift is a pmos in its own well,
* because an nmos diode here sits 0.9 V above its body, and even at 40u/2u it took 0.12 V of the
* branches' headroom at slow.
xmncas ng ng isnk isnk sg13_hv_pmos w=20u l=2u ng=2 $ lift diode, own well, weak inversion, 0.46 to 0.67 V

* SINK OUTPUT
xrnout snout vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmnout nc ng snout vss sg13_hv_nmos w=2.2u l=16u ng=1 $ as the reference

* sink branches
* As the source branches, gm/ID 9, for a 1% branch sigma.
xmnbf nf isnk nc vss sg13_hv_nmos w=0.5u l=80u ng=1 $ fine branch
xmnbc ncs isnk nc vss sg13_hv_nmos w=4.5u l=80u ng=9 $ nine coarse branches, one finger each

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
xmpdec avdd isrc avdd avdd sg13_hv_pmos w=10u l=10u ng=1 $ gate capacitor, inverted, 0.43 to 0.45 pF
xmndec vss isnk vss vss sg13_hv_nmos w=10u l=10u ng=1 $ gate capacitor, inverted, 0.40 to 0.43 pF

* WIRE LOADS
cwire_isrc isrc vss 20f
cwire_isnk isnk vss 20f
cwire_pg pg vss 10f $ route and the source lift's well
cwire_ng ng vss 10f
cwire_dump dump vss 30f
cwire_spref spref vss 5f
cwire_spout spout vss 5f
cwire_snref snref vss 5f
cwire_snout snout vss 5f

.ends
