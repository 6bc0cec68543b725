# Design failures

Each failure met while building the channel, with its cause and the fix. Figures are from the schematic.

## Integrator

- **Low OTA gm in the first cut.** The first OTA gave 26.3 uS at tt (stability bench). The NMOS cascode gates were tied to the mirror gates, which left the mirror device at 0.15 V of drain voltage, and its output conductance took signal current from the 0.2 uA cascode. We lifted the cascode gates by a 1.5 MOhm rhigh that carries the branch current, and set the mirror length to 4 um.
- **gm below 30 uS at the fast corner.** At 70 C the input pair's weak-inversion gm/ID tops out near 21.5, which gave 29.5 uS. We widened the pair from 64 um to 96 um, raised the tail from 3.0 to 3.1 uA and trimmed the output branches from 0.2 to 0.18 uA, which keeps the OTA under 4 uA.

## Bias

- **Dump offset of 32 mV at the slow corner.** The dump follower's PMOS had its bulk at avdd, so 1.3 V of body bias raised its source-gate voltage to 1.28 V and collapsed the cascoded sink below it. Both follower PMOS now sit in their own wells, bulk tied to source.
- **vcm settled in 114 us at tt.** The first vcmf filter (2 MOhm, 4 pF) loaded vcm and slowed it. The divider is now 2 x 3 MOhm with 3 pF, and the filter 12 MOhm with 0.75 pF, so the filter loads vcm by an eighth (52.9 us at tt in the startup bench).
- **OTA bias of 0.55 uA.** One 11 um mirror device against 2.2 um units gave a different narrow-width effect. The copy is now five fingers of the unit width.
- **Timestep too small on the dump node at the slow corner.** A 1 pF cap_cmim on the dump, with its 55 mOhm series resistor, and the own-well PMOS stopped the transient. The capacitor was removed.
- **Start-up of 155 us with long mirror units.** For closer full scales, NMOS units of 2u/200u (gm/ID 4.2) and PMOS units of 5u/50u were tried. Only iref slews the reference gate node and its 2 pF decoupling, and the units' gate charge grew fivefold while their gm fell, so the startup bench settled in 155 us at tt against 100 us. Units of 2u/100u still took 116 us at slow. The units are now 2u/40u, and the OTA copy is one 2u/7.8u device (73.6, 92.2 and 57.9 us at tt, slow and fast).
- **Dump offset moved with the PMOS mirror.** PMOS units of 4.4u/16u and 6.6u/32u raised the dump offset at slow from 22.27 to 22.41 and 22.53 mV through the dump copy, so the PMOS mirror stays 3.3u/8u.
- **Narrow copies ran off.** A half-width copy of a 2u/150u unit at equal W/L gave 92.4 nA, and a half-size PMOS copy 103.9 nA. Copies that must carry 100 nA are full units.
- **Time step too small in the startup bench.** With the new bias units the startup bench at tt stopped 2.56 us into the supply ramp (trouble at iref), and with 1 to 1.5 um wide units it had stopped at slow as well. The bias nodes carry a few nA there, so their charge is below ngspice's default charge tolerance (1e-14 C), as in the ranges samples below. The startup bench now sets chgtol=1e-16 and runs at every corner.
- **References too slow to 0.5 mV.** With the first vcmf filter (12 MOhm, 0.75 pF) and a 2 x 12 MOhm, 1 pF comparator tap, vcm took 85.8 us, vcmf 90.2 us and the tap 108.6 us to come within 0.5 mV at slow, because rhigh is 1.33 times its nominal value at 0 C and long rhigh adds its own substrate capacitance. The vcm divider is now 2 x 4 MOhm with 1 pF, the vcmf filter 3 MOhm with 0.5 pF and the tap 2 x 8 MOhm with 0.75 pF (47.0, 59.9 and 69.2 us at slow).
- **Start-up of 126 us with the reference load.** The startup bench drove iref from a bare source, while every conversion deck hangs 1 pF on it. With the 1 pF the bench read 101.7 us at tt and 125.95 us at slow, and vcmf took 83.1 us at slow because the OTA bias came up late (signoff sim of build 1bfbfd6, schematic). A start-up aid now charges iref on the supply ramp: a 0.15 pF capacitor from avdd lifts kick, an NMOS follower from avdd charges iref, and a sense copy on ng pulls kick to vss once the units conduct. With the 2u/40u units this gave 51.5, 69.5 and 35.0 us at tt, slow and fast, the rest set by vcmref.
- **First aid let go too early at slow.** A 0.5u/10u follower ran out of gate drive at ss and 2.7 V, because kick only reaches about 2.5 V and the follower's threshold rises with its source. The sense copy released it with the units at about 80% of their current, and the rest settled with the reference node's own time constant of about 20 us (its 3.5 pF against the 3 MOhm plus 1/gm of the branch), so the currents took 73.0 us at slow (signoff sim of a trial on build 1bfbfd6). A 1u/2u follower brings iref within 5% of its final voltage by the end of the ramp.
- **Aid sizes trade slow against 3.6 V.** The charge on kick grows with avdd. With the 1u/2u follower and 2u/40u units, a 0.07 pF kick capacitor left the currents at 75.0 us at slow and a 0.3 pF one overshot to 78.4 us at ss, 3.6 V and 0 C. With the first follower, a weaker 0.5u/20u sense copy overshot to 75.0 us at tt (hand runs of the startup decks written by signoff sim, bias block swapped, at the three corners and the crossings).
- **Hold device removed.** A 1u/1u PMOS with its gate at avdd was meant to keep kick up while the units are off, but it leaked 0.015 pA at tt, less than the sense copy draws at rest, so it held nothing.
- **Longer units with the first aid.** With 2u/80u NMOS units and 3.3u/16u PMOS units, the aid sized for 2u/40u units overshot to 91.6 us at ss, 3.6 V and 0 C and to 80.2 us at ff, 3.3 V and 27 C with wcs passives. Over 30 aid sizes the best still took 70.5 us at ss, 3.6 V and 0 C, and sizes 10% apart took up to 85 us. The units are now 2u/60u with a 2u/10u sense copy, which settle in 62.8 us there and 67.0 us at slow, so vcmref sets the row at 71.8 and 69.5 us (hand runs as above, then signoff sim of build 922c85f).
- **Mismatch draws follow the instance list.** With the aid in, the 20 ranges samples at tt gave full-scale sigmas of 1.43% and 1.86% on the 100 nA range and 1.92% and 2.09% on the 10 nA range, against 0.90%, 1.86%, 1.23% and 2.17% before (signoff sim of build c9be2c8, and hand runs of its sample decks with the old block). The old bias block with three unconnected devices in the aid's place gives the same figures to four digits, so the samples drew new values for the later devices and the aid changed nothing. Sizes are therefore compared on one instance list.
- **Nodesets alone prove little.** ngspice reached the bias block's operating point only through dynamic gmin stepping, which starts every copy from the same point whatever its nodeset. The startup_op deck therefore also runs each copy for 1 ms from its own initial state with the supply up.


## Source and sink

- **Steering charge of 15 fC into ce per edge.** The first steering latch was make-before-break, so it shorted ce to the dump (20 to 25 mV away) at each change, a 7.6 mV step on ce. Break-before-make NAND and NOR drivers, smaller switches and half-size dummies bring it to about 2 fC.
- **Timestep too small in mismatch samples.** 7 to 10 of 20 ranges samples stopped at steering edges, on nodes next to the kit's rppd and rhigh resistors. ngspice's default charge tolerance (chgtol, 1e-14 C) is larger than the charge on those nodes. The project sets chgtol=1e-16, and all 20 samples then run.
- **Too many devices for the whole-channel runs.** Each branch was a series stack of three (source) or five (sink) 0.5u/16u units, 80 devices in all, which made the whole-channel transient slow. Each stack became one device of the same area, and the nine coarse branches one device of nine fingers, which keeps the Pelgrom area of the sum and the split.
- **Compliance figure rose with larger branches.** Branches of 1u/96u and 1u/160u halved the split sigma, but the ranges bench's compliance figure rose from 0.0045% to 0.0185% at tt while the DC current moved by under 0.0006%. The branch gates, kicked by 0.3 mV through the branches' overlap capacitance, took about 20 us instead of 9 us to recover, and the bench averages 20 to 30 us after the step. Four times the decoupling, 2 pF across the lift resistor and 5 pF on the main gates each left it above 0.0145%, so the branches stay 0.5u/48u and 0.5u/80u.

- **Output devices near the edge of saturation at fast.** The branch gates sat below the reference gate by the drop of an rhigh resistor (5.5 MOhm at the source, 4.5 MOhm at the sink). rhigh moves by a third over the corners, while the gate voltages it must span do not, so the drop was 0.41 V at fast and 0.80 V at slow at the source. xmpout and xmnout kept 0.180 and 0.183 V at fast against saturation voltages of 0.157 and 0.173 V (benches/ranges_op.sp on build 4cba33d, schematic). Each polarity's branch gates now come from a column of their own, a long diode in strong inversion below its rail with the same 1.5 MOhm as the output's degeneration, fed by a new 100 nA copy of the bias block. The diode's overdrive and the branches' follow the corners together, and the output devices keep 0.33 to 0.39 V at tt, slow and fast.
- **Lift diodes in the reference stack stopped whole-channel runs.** The first repair kept the lift in the reference column and made it a PMOS diode in its own well (5u/5u at the source, 20u/2u at the sink, a PMOS because an NMOS diode there sits 0.9 V above its body). Its drop followed the MOS corners, and the output devices kept 0.28 to 0.46 V, but zero runs stopped with a time step too small. Without wire loads on the reference gates the zero deck at tt and 70 C stopped at 402.621 us with ngspice naming iref, and its sample 1 at 867.801 us (signoff sim, uncommitted). With 10 fF on both gates (build 86e7d8e) the CI run stopped the zero deck at fast at 771.811 us and two of the 20 zero samples at tt, one of them sample 6 at 805.057 us, and ngspice named iref in both stops that signoff printed. Every stop fell in a quiet stretch 0.4 to 0.7 us before a clock edge, with the steps grown to 200 ns. After the stop at 402.621 us the devices' operating points read NaN (ngspice's show all), and iref is the deck's first node after the supplies. With 1.001 pF in place of the bench's 1 pF on iref, 30.1 fF on the dump, a 0.999 us output step or chgtol 1e-16 (twice the points) that run reached its end, so no single cause was isolated. The likely one is a Newton step on a lift diode that a cascode drives with current, which PSP does not limit. The old rhigh lifts and the reference diodes, which sit on their rppd to a rail, had run more than 130 whole-channel runs without a stop. The separate columns above put every diode on a rail again.
- **Decoupling gates held more than their comments said.** xmpdec and xmndec (10u by 10u) were commented as 0.2 pF, but both are inverted at every corner and hold 0.40 to 0.45 pF (ranges_op). The comments now give that. The size stays, and the ranges bench's compliance figure fell from 0.0045% to 0.00006% at tt with the branch-gate columns.

## Switches

- **Dead time too long at the slow corner.** With a 22 um turn-on resistor the dead time reached 29.5 ns at slow, because the RC corner and the switch threshold (84% of avdd at 2.7 V, 72% at 3.6 V) spread it 2.1 times from slow to fast. A 19 um resistor gives 12.5 to 25.8 ns.
- **Dead-time measurement counted the wrong edges.** The first deadtime deck counted edges from time zero, and the power-up state of the phase latch shifted the count. The measurements now start from a time window after the first edges.

## Comparator

- **Offset too large.** The first pair (2u/1u with a hard 2u/0.45u tail) ran near gm/ID 2 and gave an offset sigma of about 10 mV over 6 samples at tt. A 4u/2u pair with a weak 0.4u/8u tail runs near gm/ID 11 and gives 4.0 mV over 10 samples. The loop chops the offset out, but a large offset slows the settle before the window.
- **Kickback grew with the larger pair.** Kickback on the integrator output rose from 0.6 mV to 2.0 mV at tt (41 fC on the 20 pF stand-in). This charge comes from the OTA output and returns before the next decision, so it does not enter the count, and it was accepted.
- **Comparator bench checked the wrong cycles.** The deck built its expected levels with `compose`, which reordered the list, so 10 cycles were judged against the wrong level. The levels are now kept in a `set` list and walked with `foreach`.
- **vcm a square wave at the clock rate.** The comparator's reference input hung on vcm (1.5 MOhm, 3 pF), and its gate charge moves by about 33 fC at each clock edge. vcm swung by 5.8 mV either way at tt, and the working electrode carried each step into ce. The comparator now takes its reference from its own tap, vcmref (2 x 8 MOhm, 0.75 pF), and the vcm ripple is 0.075 mV at tt (excursion bench, 1 nA drawn from vcm).
- **CE excursion grew once vcm was quiet.** With only the tap moved, the CE excursion rose from 11.9 to 18.1 mV at tt. The gate charge reached out within nanoseconds (about 165 mV) and x through C_int (13 mV), where before vcm had moved with the same edges and hidden much of it in ce - vcm. An equal 400 kOhm and 0.25 pF filter on each comparator input brings the kick on out to 4.4 to 5.0 mV and the CE excursion to 10.3 mV at tt.
- **Wrong decisions with a filter on one input.** A filter on the integrator input alone (400 kOhm, 0.75 pF) gave 9 wrong decisions in 20 in the comparator bench at tt, because the unequal kicks acted as an offset. Equal filters of 0.5 pF and 300 kOhm left 2 wrong at slow, both in the cycle after a 300 mV step. 0.25 pF with 400 kOhm gives none at any corner.
- **Stability operating point lost at tt.** With the input filters in, gmin and source stepping both failed from a zero start, and the bench read out at -535 mV and a false 95 degree margin. The bench now starts out and x at vdd/2 with .nodeset and converges at every corner, with out within 0.7 mV of vcmf.
- **Reference tap off vcm at the decision.** The pair's gate charge moves by 29 to 42 fC at each clock edge (comparator bench), and on the reference side the filter drew it from the tap vcmref (4 MOhm Thevenin, 0.75 pF), which recovers with about 3 to 4 us. At the decision the filtered reference sat 12.87 mV above vcm at tt in the excursion bench of build 39d328a, and 6.84, 10.72 and 12.79 mV above at slow, tt and fast against a replica tap with a stiff vcm (a hand deck of the comparator alone). This offset added to the threshold shift of the settle_offset deck, whose count read -4 against an ideal of 0.07 at slow. Matched PMOS followers (4u/4u, each in its own well, biased by an 8 MOhm rhigh from avdd) now sit between the filters and the pair and supply the gate charge. On build 8d22a78 the filtered reference sits 0.22 mV above vcm at slow in the settle_offset deck, whose count reads 0 (corrected -0.02), and the kick charge at the comparator bench's input falls to 4.2 to 5.6 fC. The CE excursion at tt fell from 9.78 to 6.03 mV. The followers cost 0.23 uA of avdd at tt (real deck, 6.01 against 5.78 uA), two MOS and two rhigh in every whole-channel run, and 1.6 mV of offset sigma (3.8 mV with the pair). All figures are from signoff sim on the schematic.
- **Time step too small at the first evaluation edge.** With only device capacitance on the followers' sources, the comparator bench at fast with dvdd 1.32 V and avdd 2.7 V stopped with a 1.25e-20 s step at 1.957 us, on the first falling clock edge. The other eleven corner and rail pairings ran. A 10 fF load on each follower source, which stands for its n-well and the route to the pair, lets all twelve run, with delays of 8.9 to 13.5 ns and no wrong decision.
- **Excursion bench reads above 2 mV.** The excursion bench draws 1 nA of electrode bias from vcm, which moves vcm by -2.20, -2.92 and -1.49 mV at tt, slow and fast (vcm_dc_mv) while the tap stays at avdd/2. Its ref_offset_mv reads 2.38, 3.15 and 1.61 mV, of which the comparator's own part is 0.19, 0.23 and 0.12 mV. A tap fed from vcm through its 8 MOhm, with no divider to avdd, brought ref_offset_mv to 0.23 and 0.26 mV at tt and slow with a vcm ripple of 0.115 and 0.087 mV, but the startup bench then settled in 166.8 us at slow against 100 us, so it was not taken. The tap is now fed from vcm through 6.25 MOhm with no capacitor of its own (next two notes), and ref_offset_mv reads 0.15, 0.37 and -0.15 mV at tt, slow and fast.
- **A capacitor on the tap slows vcm.** Fed from vcm, every capacitor on the tap is charged through the vcm divider at start-up, so vcm itself settles later. In the startup bench at slow (hand copies of the deck written by signoff sim), vcm came within 0.5 mV in 44.1 us with the divider tap, in 62.5 us with 1 MOhm and 0.25 pF on the tap and in 72.7 us with 4 MOhm and 0.25 pF, and the tap in 63.5 and 77.5 us. The comparator's 0.25 pF input filter and the resistor's substrate capacitance already hold the tap, so it has no capacitor of its own.
- **vcm ripple against tap settling.** The followers still kick the reference filter by 10 to 12 mV at each evaluation edge, and part of that charge reaches vcm through the tap resistor before the filter recovers. A longer resistor lets less through but settles the tap later. A hand deck of the comparator on a copy of the vcm network (clock running, 1 nA drawn from vcm) read 0.96 mV of vcm ripple at tt with 1 MOhm and 0.25 pF, 0.45 mV with 4 MOhm and 0.27 mV with 6 MOhm. With 6 MOhm the tap settled in 68.4 us at slow, but the excursion bench read a vcm ripple of 0.504 mV at fast against 0.5 mV. With 6.5 MOhm the tap took 70.4 us at slow against the 70 us share of the start-up. Two sections (3 MOhm, 0.1 pF and 3 MOhm) and a capacitor from the tap to avdd, which holds the tap near avdd/2 during the ramp, gave no better pair of figures. A capacitor from the tap to vcmf settled in 58 us, but it put 4 to 5 mV of ripple on vcmf. The tap is 6.25 MOhm, which settles in 69.4 us at slow with a vcm ripple of 0.481 mV at fast, so both margins are thin. More margin needs a smaller kick from the comparator or a faster vcm divider. Without the divider to avdd, the real deck at tt draws 5.82 uA of avdd against 6.01 uA, with its corrected count unchanged at 57.29.
- **Settle count misses at 17 steps of total offset.** With the reference offset gone, the settle_offset deck at slow with offset_mv at -33 (33.2 mV in all, 17.0 charge steps) read a count of -6 against 0.07 (corrected -0.12). Build 39d328a read -4 at 16.9 steps, so the raw count follows the total offset, whatever its source.


## Whole channel

- **The logic ran at twice the clock.** The logic's input bridge had two thresholds (0.3 and 0.7 of dvdd), and between them XSPICE gives an unknown state. Icarus takes 0 to x and x to 1 as two rising edges, so each clock edge clocked the logic twice. Each cycle counted its decision twice, the settle lasted 8 cycles, and the 256-count window closed after 128 cycles, one period of phi. Over one whole period of a periodic input the doubled count equals the ideal count of two periods, so the real, quadrature and zero benches read plausible counts, and every whole-channel figure before this fix came from such runs. It showed in the count's progress in a real run at tt with the shorter sequence (next note), where the count stopped changing 128 cycles into the window and the corrected count read 61.96 against 57.65. The bridge now has one threshold at half of dvdd, as a CMOS input has. tests/test_cosim_bridge.py drives the logic through the channel's bridge with the benches' 5 ns edges and checks that ten cycles move the count by ten. With the old bridge it reads twenty and fails.
- **A quarter of each run before the window.** The logic waited for a falling and then a rising edge of phi after its settle, so the benches ran 86 of their 344 cycles before the window. The window now opens on the first rising edge of phi after 32 settle cycles, and the benches start phi low with its first rising edge at edge 39, which makes a whole run 297 cycles. The Icarus test of the large offset (12.8 steps) with 0.9 of full scale in quadrature, released so that the window opens right after the settle, reads -2 against an ideal of 0 with 32 settle cycles, -4 with 24 and -8 with 16, so the settle is 32 cycles.
- **Time step too small at clock edges.** Whole-channel runs stopped at the start of a rising clock edge with a 1.25e-18 s step, naming iref, membrane, clk or no node as the trouble. At the fast corner the real deck stopped at edge 15 and variants at edges 2, 10 and 13. Verilog-A probes that print node voltages at every Newton iteration showed the cause. With XSPICE events in the deck, ngspice can reach a corner of the clock's pulse source through its temporary event breakpoint without marking the point as a breakpoint, and the pulse source schedules its next corner only from a marked one. The end of the 5 ns ramp is then lost and the next step leaps the whole edge (5.29 ns at edge 15). Newton diverges across the comparator's switching (the sink's output node went to 37 V on the first iterate), and each smaller retry starts the PSP devices from the diverged iterate, not from the last accepted point, so none converges. Bench-only Verilog-A guards on the clock and phi nodes (benches/edge_guard.va) now bound the step to 0.5 ns for 20 ns after every clock and phi edge and end a step before an edge on the edge. Over seven stimulus phases at the fast corner, each run to 120 us, two of seven stopped before the guard and none with it, at 10 to 19% more CPU (variants of the real deck written by signoff sim, run by hand in ngspice, schematic). With the truncation tolerance loosened to trtol 7 (next note) a 6 ns window was too short, and the run stopped 8 ns after a clock edge, where the logic's outputs and the steering switch; with 20 ns windows it still stopped 10 ns after a phi edge, 587 us into the fast real run, so trtol stays at 3. Changes that only moved the stop were tried first: d_cosim and bridge delays, plain capacitors for the cap_cmim, MOS decoupling capacitors as cap_cmim, stacked branch devices, trapezoidal integration, Sparse instead of KLU, more Newton iterations and looser tolerances.
- **Time step too small in three zero samples.** In the signoff run of build 807a98d on a clean clone (logic still clocked twice, see above), 3 of the 20 mismatch samples of the zero bench (tt, 70 C) stopped with a 1.25e-18 s step, samples 6, 7 and 12 at 477.571, 1129.92 and 438.509 us, each 8 to 14 ns after a rising clock edge, where the steering follows the new decision. The step there was already held to 0.5 ns by the edge guard, so this is a second path. The real deck with reltol 1e-3 stops with the same signature (8 ns after a rising edge, trouble at iref) within 200 us, and Verilog-A probes on that deck showed the cause there. Sample 6 itself was not probed. While one steering pair of the source or sink is in its break-before-make gap, the branch output node has only the branch device and two switches turning over, and the Newton iterates of the branch common nodes (pc and nc) swing between about 1 V and plus or minus 15 V in a two-cycle. The step is cut, the retry starts the PSP devices from that iterate, and within a few iterations every node is NaN, which no smaller step undoes. Each of these only moved the stop or kept it: cshunt of 1e-17 and 1e-16 F, 0.2 and 1 pF on pc and nc, and a guard step of 0.2 ns on the real deck at reltol 1e-3, and itl4 50 on sample 6 of the zero deck (decks written by signoff sim, run by hand in ngspice). A guard step of 0.1 ns took both decks to their end (sample 6 in 2211 s of CPU, where a real run with the 0.5 ns step took 1778 s under the same load), but two runs are no robustness sweep, so it is not taken yet and zero_sigma stays pending.
- **The same stop under other settings and circuits.** Runs stop 7 to 11 ns after a rising clock edge whenever the step through the steering change may grow. Probes on every node of the real deck at tt with reltol 1e-3 showed one Newton iteration taking the source branch node pc from its working point to 12.7 V, after which the point was accepted and the next steps ran to NaN. Each of these was tried on decks that stop this way (written by signoff sim, run by hand in ngspice, schematic), and none cured it:
  - make-before-break steering gates (NOR pairs for the source, NAND pairs for the sink): the tt deck at reltol 1e-3 stopped at 43.98 us instead of 51.79 us, and the slow deck at reltol 1e-3 ran past its 67.42 us stop to the 100 us asked for;
  - avdd inverters after the up and dn shifters, so that the steering gates see sharp edges: with reltol 3e-4 and xtrtol 7 the decks stopped at 32.26 us (tt) and 102.57 us (slow);
  - ideal resistors for every rppd and rhigh: the stops moved to 55.70, 86.96 and 67.42 us;
  - ideal capacitors for every cap_cmim: the same stop;
  - the Sparse solver in place of KLU: the same stops;
  - clock and phi from XSPICE oscillators through DAC bridges, which post their ramp ends as breakpoints, with no edge guard: stops at 30.3 to 34.2 us on falling edges, where the first step after the ramp start leapt the ramp.

  The whole-channel decks keep reltol 1e-4, xtrtol 3 and the 0.5 ns guard.
- **A whole-channel run is far slower than its 2 CPU-minute budget.** The first real run took over 19 CPU-minutes for half the window. The branch stacks were merged (80 devices fewer), the output step was raised from 20 ns to 1 us, and KLU was chosen, which took a 40 us slice at the slow corner from 92 s to 57 s. Each clock edge still costs 150 to 390 time points, because the comparator, the shifters and the steering latches switch in chains of sub-nanosecond stages, and a whole real run takes about 20 CPU-minutes at tt. With every run now reaching its end, one whole-channel run takes 31 to 34 minutes on one core while seven run side by side, which would put the signoff run over two hours on 8 cores. ngspice silently tightens the truncation tolerance trtol from 7 to 1 in any deck with XSPICE devices; `set xtrtol=3` in the signoff configuration brings a run to 23 to 25 minutes, and the corrected counts of the real deck at tt, slow and fast and of the zero deck at slow moved by at most 0.001 count against trtol 1 (signoff sim, schematic). The quadrature deck at fast moved by 0.24 count, between runs that also differ in the phi guard. trtol 7 was faster still but stopped the fast real run at a phi edge.
- **A looser tolerance stops the runs.** On the first 100 us of the real deck at slow, with the 0.5 ns guard, reltol 3e-4 cut the CPU from 100 s to 75 s and xtrtol 7 from 100 s to 84 s. Whole real runs with both stopped at every corner, at 141.63 us (tt), 211.95 us (slow) and 71.32 us (fast), each about 9 ns after a rising clock edge (signoff sim with the settings changed, schematic), so neither is taken.
- **Stops at the reset release.** In the signoff run of build d1f34f5 the zero run at tt and 70 C stopped 24.447 us in, 9.8 ns after edge 6, where the reset releases and the steering first leaves the dump, and zero samples 8 and 9 stopped about 10 ns after rising edges at 504.916 and 149.447 us. It is the steering stop of the notes above, now met at reltol 1e-4 with the logic clocked once a cycle.
- **The steering latches were the cause of the stops.** Verilog-A probes on every node of the zero deck at tt, which stops at 24.447 us, showed the step at the reset release. The dn up-shifter's output rose through its weak pull-up over about 3 ns, and while it sat near mid-rail the cross-coupled NOR pair that drives the fine sink switches began to regenerate. In one 13 ps step the Newton iterates of its two gates swung between 0.3 and 1.2 V for eight iterations, and the ninth put one gate at 64 V and the other at -30 V, after which every node went to NaN. PSP has no voltage limiting, so nothing bounds such an iterate. The source branch node seen earlier at 12.7 V is driven by the same kind of latch. The steering gates are now feedforward. Each pair's gates take the control and its copy two inverters later (NAND pairs for the source, NOR pairs for the sink), which keeps one switch off before the other turns on without any feedback. The zero deck at tt then ran past 24.447 us (deck written by signoff sim, run by hand in ngspice, schematic). The CI run of build 2710641 ran all 32 whole-channel runs to their end, and make robustness ran 87 runs on the same circuits to their end. The points a cycle did not change (10825 against 10623 in the first 80 us of the real deck at slow), so the latches were not what makes the runs slow.
- **Stability operating point lost again at tt.** With the sink main pair at 2.2u/16u, the stability bench at tt found no operating point from its .nodeset start (gmin, source stepping and the transient fallback failed). The transient fallback's point had out at -530 mV and the bench's lone OTA copy reading 0.006 uS, which first looked like a second operating point of the OTA. It was not. Run alone, each of the bench's four circuits converges, and only the 100 nA case fails, and only in the whole deck. Its 100 nA references were ideal sources with no compliance, and the solver's iterates drove isnk to tens of volts (vmax warnings from the cascode resistor). The references now come through mirrors of the bias block's units, and the deck sets rshunt to 1 TOhm, which carries under 3.3 pA. The bench then converges at every corner without the transient fallback (80.05, 79.72 and 80.00 deg at tt, slow and fast, signoff sim stability, schematic). With the mirrors alone, or with a .nodeset on the mirror nodes, it still failed at tt, and rshunt at 10 TOhm failed too.
- **Zero count of -8 at the slow corner and 70 C.** The zero bench on the 10 nA range read a raw count of -8 (4.91 %FS), about -4.5 counts after the residue correction, against 0 at tt (signoff run, schematic). With the reset switch closed at the operating point (next note) the same bench reads 0 at slow and at fast (signoff sim, schematic). The run no longer starts with the OTA railed and C_int charged, which is the likely cause; it was not isolated further.
- **Operating point through the transient fallback.** At the operating point the logic's reset output was still low, so the OTA had no DC feedback and its output railed; ngspice then found the point by its transient fallback, and at fast and 70 C the zero bench failed there (singular matrix at an rhigh end node). The reset switch is now driven by reset_int or a low rst_n through a kit nand2b cell in spice/channel.spice, so C_int is shorted at the operating point and every whole-channel deck finds a DC operating point.
- **The IREF step moved the count by half its share.** With IREF and the readout's full scale at 105 nA the real deck at tt read 55.83 corrected against 57.08 at 100 nA, 1.25 counts apart where the step explains 2.75. The two runs of the same build, with the electrode's nodes written (hand decks electrode_real and iref_step, benches/electrode_charge.py), showed the loop's charge accounting exact to 0.08 count and the electrode's charge off the ideal by -0.57 and +0.84 counts. ce moves 1.3 mV above or 3.3 mV below vcm with the polarity of each 100 nA packet, because the folded-cascode OTA must carry the packet through C_int and its Gm is about 43 uS, and the electrode's 100 kOhm series path draws that deviation back at the clock's rates. The error therefore follows the decision pattern and changes with any change of the run. A doubled OTA tail brought the pair to 2.59 apart but drew 8.95 uA of avdd, and a tail 1.35 times larger gave 4.19 apart, so more current alone does not cure it within the 7 uA budget. The cure is a virtual ground that moves much less with each packet, for example a two-stage integrator whose first stage carries only the Miller current. Not fixed yet (pending key iref_step).
- **A run stopped without the edge guard.** With the steering cut to one pair a polarity (X1 in doc/design_review.rst) the real deck ran to its end at tt, slow and fast without the edge guard, with the same corrected counts and a quarter fewer points. make robustness on that build then stopped the real deck at tt with phi at 2 kHz and a lead of 30 degrees at 59.594 us, on the corner of clock edge 15, with iref named as the trouble. It is the lost pulse corner of the notes above, so the guard stays. Clock and phi from B sources with tanh edges of the same mid-rail slope, which have no corners, stopped the slice at slow at 37.86 us and the same case at tt at 14.62 us, away from any edge, and the cause was not traced.
- **trtol 7 holds with the new steering.** trtol 7 had stopped runs at phi edges while the steering ran through delay chains (notes above). With each steering pair driven from its shifter's own edges, the real deck reaches its end at every corner with trtol 7, its corrected counts within 0.001 of trtol 3, and so do all 111 runs of make robustness on build c0cf4ec with the guard. trtol 7 is taken.
- **reltol 3e-4 stops the comparator's regeneration.** With reltol 3e-4, trtol 7 and no edge guard, a whole real run took 182 CPU-s at slow, but it read 58.777 corrected against 58.15, and the runs at tt and fast stopped 14 and 12 ns after a falling clock edge, while the comparator regenerated. reltol stays at 1e-4.
- **Time step too small at the comparator's tap.** With the tap fed from vcm and no capacitance of its own, the CI run of build 8966e5a stopped the zero deck at tt and 70 C at 776.39 us and its sample 5 at 540.06 us, 0.4 ns after a falling and 0.5 ns after a rising clock edge, with ngspice naming the internal node of the reference filter's rhigh. The node between the tap and the filter carried only the resistors' own capacitance. The channel now gives the tap its route's wire load (30 fF), and both runs reach their end (counts 0 and 0, signoff sim of the next build with samples 1 to 5, all five and the nominal run finished). The load slowed the start-up to 80.6 us at ss, 3.6 V and 0 C, so the tap resistor went from 6.25 to 6 MOhm. Shorter taps settle sooner but let more of the followers' kick reach vcm (vcm ripple at fast 0.518, 0.492, 0.469 and 0.447 mV at 5.5, 5.75, 6 and 6.25 MOhm, start-up at that crossing 78.0, 78.8, 79.7 and 80.6 us, hand runs of signoff sim).
- **Short reset after an overload, on transistors.** reset_int fell at the first rising edge after rst_n rose, so a 200 ns rst_n pulse after an overload left charge on C_int. At tt the reset switch's time constant is about 47 ns, and the pulse left 13 mV, which the settle removed (count 0 with the logic of build a18cb09). At slow it left 40 mV and the window opened with 70 mV on C_int, so the count read 34 against 0 (benches/short_reset.sp, signoff sim, schematic). reset_int is now released through two flip-flops, and the same deck reads 0 at tt and at slow.


## Layout

Each was met while the core was drawn, in the kit's KLayout deck, in signoff's LVS or on the extracted block's bench.

- **Via pads under the minimum area.** Middle pads of stacked vias drawn 0.29 um square (0.084 um2) broke M2.d and M3.d (0.144 um2). They are now 0.38 to 0.4 um square.
- **Notches at wire ends.** Wires 0.28 or 0.3 um wide ending on wider via pads left 5 nm steps that the deck reads as notches (M2.b). Wires and short jogs are now drawn as wide as the pads.
- **Thick-oxide taps.** n-taps under ThickGateOx need 0.62 um of NWell around them (NW.e1), not 0.31, and tap cuts need 0.07 um of active (Cnt.c) and 0.09 um of pSD (Cnt.g2). Wells now grow 0.62 um and cuts sit 0.02 um further in.
- **pSD gaps between neighbours.** Two long PMOS PCells side by side left 0.16 to 0.25 um between their pSD (pSD.b). One pSD rectangle now covers each group, and the input pair's row.
- **Thick oxide.** ThickGateOx must reach 0.27 um past every active (TGO.a) and separate regions must be 0.86 um apart (TGO.e). Neighbouring regions of the sink are joined.
- **Large via arrays.** Arrays of 4 by 4 cuts or more need the wider spacing of V3.b1 and V4.b1. The plate stacks use 2 by 2 arrays.
- **rppd at the stripe pitch.** Resistor units placed at their own stripe pitch broke Sal.e, Rppd.a, Rppd.c, Rppd.e, Sal.d and the EXTBlock rules. Units now sit 13.82 um apart, so their salicide blocks just touch, and one pSD and one EXTBlock rectangle cover the row.
- **Input pair dummies kept by LVS.** The dummies had their gates on avdd and their diffusion on tail, so netgen compared them as devices. Every dummy terminal is now on tail. Drains on avdd would have forward-biased the tail well.
- **Latch nodes split.** In the switches, the gate track of xni and xpi never met the latch's drain riser, and LVS found p1 and p2 open. The track now reaches the riser through a via.
- **Dead times 0.7 ns apart.** g1's Metal4 bus ran 25 um beside enb1 and coupled 8 fF to it, against 4 fF from g2 to enb2. The buses were reordered with a vss line between the enb and g buses, and the coupling fell to about 1 fF on each side.
- **Steering nodes coupled.** The long parallel nf and ncs runs of the sink coupled 5.2 fF. The x track between them brings it to 1.6 fF, for 0.8 fF more on x.

## Benches and flow

- **SPICE inline comments read as nodes.** A `*` in the middle of a device line was parsed as more nodes. Inline comments use `;` or `$`.
- **Parallel runs emptied each other's folders.** Two `signoff sim` runs of one configuration share their output folder and empty it at start. Parallel runs while designing take their own `--out`.
- **Comparisons in the readout were taken as redirections.** In a `.control` block `>` redirects output, so the count decoding failed. The decks compare with `gt`.
- **Output step forced a 20 ns time step.** `tran 20n` limits ngspice's largest step to 20 ns, which gave about 200 points a clock cycle between the edges. The decks now ask for a 1 us output step.
- **Electrode returned to the bias block's vcmf.** When each case of the stability bench got its own bias block, the electrode models at first returned to that block's vcmf, as they had to the ideal source. vcmf is a 3 MOhm, 0.5 pF filter node, so the 100 pF electrode carried x onto the OTA's other input and cancelled most of the loop gain. The 100 nA case read a unity-gain frequency of 63.8 kHz and a false 136.7 deg margin at tt, and the 10 nA case 89.1 deg against 82.4 (signoff sim stability, schematic). In the channel the electrode returns to the working electrode, which the benches drive from vcm through a sensing source, so the stability bench now returns it to a unity-gain source that follows its case's vcm. The margins are then 80.6, 80.2 and 80.4 deg at tt, slow and fast, against 80.1, 79.7 and 80.0 deg with ideal bias (build c34c658).
- **vmax warnings from the bias dividers.** With the bias blocks in, gmin stepping in the stability bench at fast drove the rhigh of the vcm divider and the vcmf filter past their vmax. The operating point still converged, with the same figures. The bench now starts vcm and vcmf of each case at vdd/2, and the fast run is clean. A warning on the OTA's cascode resistor of the transconductance case remains in the tt run's gmin stepping and moves no figure. Without rshunt the bench now converges at every corner, but with warnings on many more resistors and a singular matrix during gmin stepping, so rshunt stays.
- **Operating-point bench stopped after the tap change.** Once the comparator's tap lost its capacitor, the tap node of benches/startup_op.sp hung on one rhigh terminal, and a nodeset on it made KLU stop with "the needed element doesn't exist in the matrix" and then "out of memory" at every corner. The bench no longer sets the tap, which follows vcm.
- **Floating C_int replica.** The count readout first took C_int from a replica unit with one plate on a node of its own. That node had no DC path, the operating point failed with a singular matrix at the replica's inner node, and the transient fallback let every whole-channel run at slow stop early and one zero sample at tt fail its start (CI run of build 3468f18). The replica now has both plates on vss.
- **Stability bench without an operating point at one crossing (open).** With the core extracted, the stability bench finds no operating point at ss MOS with bcs passives, 3.3 V and 27 C (make crossings on build b81b9ff), where the schematic gave 80.07 deg. Dynamic and true gmin stepping, source stepping and ngspice's 10 us transient all fail. With the integrator or source_sink swapped back to its schematic the same deck converges (79.78 and 78.97 deg, hand runs), so no single block is at fault and the bench's four self-biased bias blocks sit on a marginal path. Three attempts, none kept:
  - itl1 of 1000 with 100 gmin and source steps failed the same way.
  - An operating point from a 200 us transient alone (optran 0 0 0 100n 200u 0) gave 79.04 deg there, but then the fast, 2.7 V and 70 C crossing failed with trouble at the comparator's latch. Steps of 10 or 20 ns brought that crossing back to 79.40 deg. This was not tried at every corner and crossing.
  - A ramped supply gave an operating point of 86.28 deg at fast, 2.7 V and 70 C, another state than the 79.40 deg of the stepped one, and with the stepping first it left no unity-gain crossing (360 deg) at the failing crossing. A ramp is therefore not used.
