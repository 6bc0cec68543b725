.subckt source_sink avdd dvdd vss x dump isrc isnk up dn rng

* SOURCE REFERENCE
xrpref avdd spref vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, 150 mV at 100 nA
xmpref pg pg spref avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ gm/ID 12, gm R = 1.8
xrpcas pg isrc vss rhigh w=0.5u l=185.4u b=9 $ 5.5 MOhm, lifts the branch gates so the output device keeps 0.3 V

* SOURCE OUTPUT
xrpout avdd spout vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmpout pc pg spout avdd sg13_hv_pmos w=3.3u l=8u ng=1 $ as the reference

* source branches
* Long devices in strong inversion (gm/ID 7), because the range ratio rests on the split
* and a 0.6% branch sigma needs 24 um2. The nine coarse branches are one device of nine fingers.
* Branches of twice the width and length halve the split sigma, but their gates then take about
* 20 us instead of 9 us to recover from a 0.3 V step on x, and the ranges bench's compliance
* figure rose from 0.005% to 0.0185%.
xmpbf pf isrc pc avdd sg13_hv_pmos w=0.5u l=48u ng=1 $ fine branch
xmpbc pcs isrc pc avdd sg13_hv_pmos w=4.5u l=48u ng=9 $ nine coarse branches, one finger each

* source steering
xmpfx x gpfx pf avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small, for little charge on x
xmpfd dump gpfd pf avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as the x switch
xmpcx x gpcx pcs avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as the fine switch
xmpcd dump gpcd pcs avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as the fine switch
* Half-size dummies on x, driven against the x switches, take back their gate charge.
xmpfxd x gpfd x avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 $ half the x switch
xmpcxd x gpcd x avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 $ half the x switch

* SINK REFERENCE
xrnref snref vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, 150 mV at 100 nA
xmnref ng ng snref vss sg13_hv_nmos w=2.2u l=16u ng=1 $ gm/ID 12, gm R = 1.8, four times the gate area for a 0.6% pair
xrncas isnk ng vss rhigh w=0.5u l=151.6u b=9 $ 4.5 MOhm, lifts the branch gates so the output device keeps 0.3 V

* SINK OUTPUT
xrnout snout vss vss rppd w=0.5u l=145.3u b=19 $ 1.5 MOhm, as the reference
xmnout nc ng snout vss sg13_hv_nmos w=2.2u l=16u ng=1 $ as the reference

* sink branches
* As the source branches, gm/ID 9, for a 1% branch sigma.
xmnbf nf isnk nc vss sg13_hv_nmos w=0.5u l=80u ng=1 $ fine branch
xmnbc ncs isnk nc vss sg13_hv_nmos w=4.5u l=80u ng=9 $ nine coarse branches, one finger each

* sink steering
xmnfx x gnfx nf vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small, for little charge on x
xmnfd dump gnfd nf vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the x switch
xmncx x gncx ncs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the fine switch
xmncd dump gncd ncs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the fine switch
xmnfxd x gnfd x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half the x switch
xmncxd x gncd x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half the x switch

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

* STEERING GATES
* Each pair's gates take the control and its copy two inverters later, so one switch is off
* before the other turns on. An overlap would short x to the dump, which sits up to 25 mV away.
* The gates carry no feedback, because ngspice's Newton iterates diverged in the cross-coupled
* latches used before while they regenerated, and the runs stopped.

* source fine pair (low turns a switch on)
xmsf1p sf1 uph avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ sharpens the shifter edge
xmsf1n sf1 uph vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsf2p sf2 sf1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsf2n sf2 sf1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsf3p sf3 sf2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsf3n sf3 sf2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsf4p sf4 sf3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsf4n sf4 sf3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmspfxpa gpfx sf2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspfxpb gpfx sf4 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspfxna gpfx sf2 spfxs vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspfxnb spfxs sf4 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspfdpa gpfd sf1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspfdpb gpfd sf3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspfdna gpfd sf1 spfds vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspfdnb spfds sf3 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked

* source coarse pair, to x on the 100 nA range only
xmsc1pa sc1 uph avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmsc1pb sc1 rnghb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmsc1na sc1 uph sc1s vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmsc1nb sc1s rnghb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmsc2p sc2 sc1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsc2n sc2 sc1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsc3p sc3 sc2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsc3n sc3 sc2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsc4p sc4 sc3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmsc4n sc4 sc3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmspcxpa gpcx sc2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspcxpb gpcx sc4 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspcxna gpcx sc2 spcxs vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspcxnb spcxs sc4 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspcdpa gpcd sc1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspcdpb gpcd sc3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmspcdna gpcd sc1 spcds vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmspcdnb spcds sc3 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked

* sink fine pair (high turns a switch on)
xmnf1p nf1 dnh avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ sharpens the shifter edge
xmnf1n nf1 dnh vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmnf2p nf2 nf1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnf2n nf2 nf1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmnf3p nf3 nf2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnf3n nf3 nf2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmnf4p nf4 nf3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnf4n nf4 nf3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsnfxpa snfxs nf1 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsnfxpb gnfx nf3 snfxs avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsnfxna gnfx nf1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsnfxnb gnfx nf3 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsnfdpa snfds nf2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsnfdpb gnfd nf4 snfds avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsnfdna gnfd nf2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsnfdnb gnfd nf4 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* sink coarse pair, to x on the 100 nA range only
xmnc1pa nc1 dnh avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmnc1pb nc1 rnghb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xmnc1na nc1 dnh nc1s vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmnc1nb nc1s rnghb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ stacked
xmnc2p nc2 nc1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnc2n nc2 nc1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmnc3p nc3 nc2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnc3n nc3 nc2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmnc4p nc4 nc3 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ delay stage
xmnc4n nc4 nc3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsncxpa sncxs nc1 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsncxpb gncx nc3 sncxs avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsncxna gncx nc1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsncxnb gncx nc3 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsncdpa sncds nc2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsncdpb gncd nc4 sncds avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked
xmsncdna gncd nc2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmsncdnb gncd nc4 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* BRANCH GATE DECOUPLING
* The steering edges couple into the branch gates through the stacks; these keep the kick off.
xmpdec avdd isrc avdd avdd sg13_hv_pmos w=10u l=10u ng=1 $ gate capacitor, near 0.2 pF
xmndec vss isnk vss vss sg13_hv_nmos w=10u l=10u ng=1 $ gate capacitor, near 0.2 pF

* WIRE LOADS
cwire_isrc isrc vss 20f
cwire_isnk isnk vss 20f
cwire_dump dump vss 30f
cwire_spref spref vss 5f
cwire_spout spout vss 5f
cwire_snref snref vss 5f
cwire_snout snout vss 5f

.ends
