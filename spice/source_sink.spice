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

* SOURCE GATES (low turns a switch on)
* Each switch pair is driven by a cross-coupled NAND pair, so one switch is off
* before the other turns on. An overlap would short x to the dump, which sits up to
* 25 mV away, and a 1 ns overlap then moves more charge than a 1 ns gap.
xmspfxpa gpfx uph avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspfxpb gpfx gpfd avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspfxna gpfx uph spfxs vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspfxnb spfxs gpfd vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspfdpa gpfd uphb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspfdpb gpfd gpfx avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspfdna gpfd uphb spfds vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspfdnb spfds gpfx vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspenpa srccb uph avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspenpb srccb rnghb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspenna srccb uph spens vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspennb spens rnghb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmsponp srcc srccb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmsponn srcc srccb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmspcxpa gpcx srcc avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspcxpb gpcx gpcd avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspcxna gpcx srcc spcxs vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspcxnb spcxs gpcd vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspcdpa gpcd srccb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspcdpb gpcd gpcx avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmspcdna gpcd srccb spcds vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmspcdnb spcds gpcx vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked

* SINK GATES (high turns a switch on)
xmsnfxpa snfxs dnhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsnfxpb gnfx gnfd snfxs avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsnfxna gnfx dnhb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsnfxnb gnfx gnfd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsnfdpa snfds dnh avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsnfdpb gnfd gnfx snfds avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsnfdna gnfd dnh vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsnfdnb gnfd gnfx vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsnenpa snkcb dnh avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmsnenpb snkcb rnghb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmsnenna snkcb dnh snens vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmsnennb snens rnghb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ logic, stacked
xmsnonp snkc snkcb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 $ logic
xmsnonn snkc snkcb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsncxpa sncxs snkcb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsncxpb gncx gncd sncxs avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsncxna gncx snkcb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsncxnb gncx gncd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsncdpa sncds snkc avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsncdpb gncd gncx sncds avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ logic, stacked
xmsncdna gncd snkc vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic
xmsncdnb gncd gncx vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ logic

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
