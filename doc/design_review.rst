Design review of the channel plan
=================================

The plan was read by reviewers who had only the specification and the plan, and who hunted one kind of
failure each. The table keeps every failing case that held, the fix taken into the design, and the run
or test that shows it. R1 to R11 come from the first reading and S1 to S6 from a second one. No limit
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The count is a sum of plus or minus ones, so it moves in steps of 2 (1.23% FS at N = 256). Model agreement and zero offset judged on raw counts fail on one flipped decision.
     - serious
     - Benches print the residue-corrected count beside the raw count. model_agreement and zero_sigma use it. The zero budget is a raw count of 0 or plus or minus 2.
     - real bench at tt prints both counts. The IREF step runs as two hand decks, electrode_real (100 nA) and iref_step (IREF and the readout's full scale at 105 nA), which also write the electrode's nodes for benches/electrode_charge.py (signoff sim of build dc2a02e at tt, schematic, 574 and 581 CPU-s by /usr/bin/time). The corrected counts are 57.08 and 55.83, 1.25 counts apart against the 2.75 that the step explains (ideal counts 57.65 and 54.90, with full scales of 99.98 and 104.99 nA in the ranges bench and a variant of it at 105 nA). In both runs the corrected count equals the electrode's charge over the window within 0.08 count, so the loop's accounting holds. The miss is in the electrode's charge, -0.57 and +0.84 counts from the ideal, and ce's deviation from vcm through the electrode accounts for all of it (-0.56 and +0.86). ce sits 1.3 mV above vcm while the source is steered to it and 3.3 mV below while the sink is, which is the 100 nA packet over the OTA's Gm of about 43 uS, and the electrode's 100 kOhm series path draws that back at the clock's rates. The error therefore follows the decision pattern, and any change of the run draws a new one (on build d1f34f5 the same pair was 2.99 apart). Three attempts with the integrator's tail changed (hand runs of the real deck pair at tt, schematic): the tail as built (3.1 uA) gives 1.25 apart; a tail of 6.2 uA gives 57.68 and 55.09, 2.59 apart and within 0.3, but draws 8.95 uA of avdd against the 7 uA budget; a tail of 4.2 uA gives 59.12 and 54.93, 4.19 apart, at 6.93 uA. A pattern error under 0.15 count needs ce to move 5 to 10 times less with each packet, for example through a two-stage integrator whose first stage carries only the Miller current. Listed as pending (iref_step) with the figure of the circuit as built.
   * - R2
     - A decision taken before a phi edge and applied after it pushes the wrong way, so the residue grows to two steps and the zero count reaches 2.45% FS.
     - serious
     - The decision is registered in the capacitor's frame with the phi sampled at the strobe, the steering is formed from the live phi, and the window opens on a rising phi edge.
     - Icarus test: residue within 3 steps over all nsel runs, corrected count equal to the ideal within 0.01 count, and the test fails with the decision or steering frame swapped. On transistors, make release-sweep (doc/release_sweep.md) runs the zero deck at tt and 70 C with phi running from the start and the reset release stepped through one phi period in 16 steps of 8 cycles (schematic). Every run reached its end. The raw count is 0 in 11 phases and plus or minus 2 (1.23% FS) in 5, and the corrected count lies between -0.343 and 0.279. The worst phase, phi_lag 8 (count -2, corrected -0.343), is the zero deck's release in CI. At that phase the zero bench (signoff sim of build a5e2696, schematic) reads raw counts of -2, 2 and 0 at tt, slow and fast, all within the 2% row, and 20 mismatch samples at each of the three corners all reached their end, with corrected counts of -0.42 to 0.37 and a sigma of 0.091 to 0.115 %FS (zero_sigma). The stretch row is missed at tt and slow.
   * - R3
     - The electrode current flowed through the vcm divider, which moved vcm by 40 to 115 mV and X with it.
     - serious
     - vcm is a reference that carries no signal current. The benches drive the working electrode from a source that senses vcm and returns to vss.
     - excursion bench: vcm moves 5.8, 3.3 and 8.7 mV at tt, slow and fast (signoff sim of this build, schematic).
   * - R4
     - The unused source or sink current had no return, so the coarse branches' common node swung to a rail at each steering change.
     - serious
     - The bias block has a dump follower of vcm that sinks and sources 100 nA.
     - excursion bench: the dump peaks at 61.5, 44.7 and 75.1 mV from vcm at tt, slow and fast (CI run of build 2710641, schematic), over the 50 mV budget at tt and fast. The peaks come at steering edges. With 100 nA sourced or sunk the DC offset is 24, 22 and 27 mV (ranges bench, signoff sim of build a18cb09). A 0.5 pF cap_cmim on the dump gave peaks of 30.9, 28.4 and 35.3 mV with the CE excursion unchanged (9.76, 7.02 and 13.54 mV, hand runs of a variant of the excursion deck, 392 CPU-s at fast by /usr/bin/time). It is not in this build, because it has not been through the robustness sweep and a 1 pF capacitor there once stopped a run (doc/failures.md). With the steering of X1, where two switches instead of four change over at each edge, the peaks are 34.9, 32.9 and 39.6 mV (CI run of build 0e7002a, schematic), within the 50 mV budget, with no capacitor on the dump.
   * - R5
     - The stability bench had no DC operating point, so the AC sweep linearised a saturated OTA.
     - serious
     - A bench-only 1 MOhm rhigh from out to X sets the operating point, source and sink are both steered to X, and the bench prints the operating point.
     - stability bench with source and sink both on X: out within 0.7 mV and X within 0.05 mV of vcmf at every corner (signoff run, schematic).
   * - R6
     - CI time did not close at 3 CPU-minutes a whole-channel run, and a 10 ns dead time from kit delay cells needed about 600 devices.
     - serious
     - The dead time is made in the switch drivers by an RC turn-on. A whole-channel run must stay under 2 CPU-minutes at the slow corner.
     - Not met. A 40 us slice of the real deck at the slow corner took 57 s of CPU (KLU, reltol 1e-4). A whole real run took 31 to 34 minutes at each corner with seven runs side by side on 8 cores, and 23 to 25 minutes with xtrtol 3 in place of the trtol 1 that ngspice forces on decks with XSPICE devices; the corrected counts at tt, slow and fast moved by at most 0.001 count between the two (signoff sim, schematic, with the clock-edge guards). The whole signoff run of this build on a clean clone took 6050 s on 8 cores, 6039 s of it in the specification rows. Listed as pending.
   * - R7
     - The CE budget left out the dead time and the bottom-plate load of C_int, and the excursion bench left the phase of phi open.
     - serious
     - Dead time of 10 to 30 ns, estimated plate loads in the integrator, and phi edges on the current peaks in the excursion bench.
     - excursion bench with the estimated plate loads and a dead time of 12.4 to 25.8 ns: 8.5 mV at slow, 11.9 at tt, 14.6 at fast (signoff sim of this build, schematic).
   * - R8
     - nsel 6 and 7 gave N = 16384 and 32768, past the 14-bit count.
     - minor
     - nsel 6 and 7 give N = 8192.
     - Icarus test of rtl/conversion.sv checks every nsel and saturation at +8191 and -8192: passes.
   * - R9
     - At 100 Hz, N = 4096 holds 1.6 periods of phi.
     - minor
     - Bench frequencies are 256 kHz / (64 M), 2 kHz here.
     - All whole-channel benches run phi at 2 kHz, 128 clock cycles.
   * - R10
     - The range ratio was undefined where source and sink differ.
     - minor
     - The full scale of a range is the mean of its source and sink currents.
     - ranges bench prints the ratio of the means.
   * - R11
     - One rppd per branch would need 0.3 mm2 of poly.
     - minor
     - One degeneration rppd of 1.5 MOhm a polarity, then the ten-branch split.
     - spice/source_sink.spice; area from the drawn core not measured yet.
   * - S1
     - The range ratio rests on the matching of the ten branches, but its bench ran without mismatch and gave 10 by construction.
     - serious
     - The ranges bench also runs 20 fixed-seed mismatch samples under the project row range_ratio_mismatch, and the branches are long devices in strong inversion.
     - Row range_ratio_mismatch, 20 samples at tt: 9.844 to 10.107 (signoff run, schematic).
   * - S2
     - The up-shifters were never run with avdd high and dvdd low, where a ratioed shifter may not flip or may let phi1 overlap phi2.
     - serious
     - The dead-time and comparator rows run every pairing of avdd 2.7 and 3.6 V with dvdd 1.08 and 1.32 V at every corner.
     - Rows dead_time_min, dead_time_max and comparator_delay at every corner and rail pairing: dead time 12.4 to 25.8 ns, comparator delay at most 17.5 ns (signoff run, schematic).
   * - S3
     - Sixteen settle cycles are too few on the 10 nA range with a large comparator offset and a quadrature current, which gives a count near 8 (4.9% FS).
     - serious
     - The settle lasts 32 cycles, and the window opens on the first rising phi edge after it.
     - Icarus test with 12.8 steps of offset and 0.9 of full scale in quadrature, released 34 cycles before a rising phi edge, so that the window opens right after the settle: count -2 against an ideal of 0 (a raw count moves in steps of 2). The same case reads -4 with 24 settle cycles and -8 with 16. On transistors (benches/settle_offset.sp, signoff sim at slow, schematic) 9 nA in quadrature with phi on the 10 nA range and a -22 mV threshold shift on the comparator's reference-side input, beside the tap's own 7.0 mV at the decision, so 29 mV or about 15 charge steps of 1.95 mV in all: count -2 against an ideal of 0.07, corrected -0.26.
   * - S4
     - The residue correction had the wrong sign for the counter's sense, so model agreement could pass on a 1.8% error.
     - serious
     - The decision is d = (out below vcm) XNOR phi, and the corrected count is count + (Q_end - Q_start) / (I_FS T0), with Q = C_int (v(ca) - v(cb)).
     - tests/test_count.py checks the sign on a known charge with unequal start and end residues; the Icarus test finds the corrected count equal to the ideal within 0.01 count.
   * - S5
     - The stability bench could use the 100 nA electrode, which flatters the phase margin by about 18 degrees.
     - serious
     - The stability bench runs the 100 nA electrode, the 10 nA electrode and no electrode, and reports the lowest margin.
     - stability bench with the real comparator and source_sink loads: lowest margin 76.8, 77.2 and 76.2 deg at tt, slow and fast (signoff run), from the case with no electrode; 93.7 and 78.4 deg with the two electrodes at tt (signoff sim).
   * - S6
     - The excursion bench reversed the bridge at 71% of the current peak.
     - minor
     - phi lags the stimulus by 45 degrees in the excursion bench, so its edges fall on the current peaks.
     - benches/excursion.sp runs with lead_deg = 45.

Budgets of the plan
-------------------

- The avdd current is 6.04 uA at tt with iref included (CI run of build 2a878a9, schematic), under the plan's 6.5 uA and the 12 uA row. The branch-gate columns of Y1 add 0.2 uA to the 5.83 uA of build e5145b6, and it was 5.78 uA on build 0e7002a. The comparator's input followers draw 0.23 uA and the tap fed from vcm saves 0.19 uA (hand runs of the real deck at tt).
- The bias block draws 1.21, 0.92 and 1.66 uA at tt, slow and fast (ranges bench, CI run of build 2a878a9, schematic), over its 1.5 uA at fast. The copy that feeds the sink's branch-gate column (Y1) adds 0.1 uA. It drew 1.11, 0.81 and 1.56 uA on build e5145b6, and 1.29, 0.93 and 1.87 uA before the comparator's tap was fed from vcm. The two rhigh dividers (vcm and the follower's replica) draw most of it at 3.6 V with rhigh at bcs. Larger dividers would slow the references, whose start-up is within 0.3 us of its 80 us aim at ss, 3.6 V and 0 C, so the budget stays missed and listed (bias_budget).
- The dump's offset is in R4.

Review of the first whole channel
=================================

A second review read the first channel that converted at the typical corner, ran its decks, and then
read the plan for its repair. V1 to V8 come from the runs and W1 to W5 from the reading of the repair
plan. The figures below name the run that made them. Whole-channel figures before build 43d63bf came
from a logic that the input bridge clocked twice a cycle (doc/failures.md), so none of them is quoted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - vcm was a square wave of 5.8 mV either way at the clock rate, because the comparator's reference hung on the divider node. The integrator output took a kick of 160 to 173 mV at each rising clock edge.
     - serious
     - The comparator takes its reference from its own tap, vcmref (2 x 8 MOhm rhigh, 0.75 pF). Each comparator input has an equal 400 kOhm, 0.25 pF filter. Nothing that switches hangs on vcm.
     - Rows vcm_ripple (0.5 mV) and vcm_dc (20 mV) in the excursion bench, which draws 1 nA from vcm: 0.074, 0.060 and 0.097 mV of ripple and -2.20, -2.92 and -1.49 mV of DC at tt, slow and fast, with a CE excursion of 9.76, 7.02 and 13.54 mV (signoff run of build d1f34f5 on a clean clone, schematic). The kick on out is 4.4 to 5.0 mV at tt (hand runs of decks written by signoff sim, schematic). It is the same gate charge taken at one edge and returned at the next, so only the electrode charge drawn while x is displaced can enter the count, and phi chops that.
   * - V2
     - Whole-channel runs stopped with a time step too small at clock edges.
     - serious
     - Two causes were found. A pulse source loses its next corner when ngspice reaches a corner through an XSPICE breakpoint, and the guard on the clock and phi (benches/edge_guard.va) holds the step at 0.5 ns for 20 ns after each edge. The other cause was the steering gates. Each switch pair was driven by a cross-coupled NAND or NOR pair, and when its input from the up-shifter rose slowly through mid-rail, the pair's Newton iterates swung for eight iterations and then left the rails by tens of volts (PSP has no voltage limiting), after which the run ended in NaN. The steering gates are now feedforward. Each pair's gates take the control and its copy two inverters later, so one switch is still off before the other turns on.
     - Hand runs of decks written by signoff sim for build 2710641 (schematic): the zero run at tt and 70 C and zero samples 8 and 9, which stopped on build d1f34f5 at 24.447, 504.916 and 149.447 us, now reach their end with raw counts of 0 (corrected 0.013, -0.19 and -0.055), and the real runs at tt, slow and fast reach their end with corrected counts of 57.078, 58.149 and 57.213 (57.08, 58.15 and 57.21 with the latches). make robustness (doc/robustness.md) on the same circuits, run on builds 3b41f5d and dc2a02e with phi running from the start and the zero deck at its worst release phase: all 111 planned runs were made, 64 cycles into the window, and every one reached its end. They are the real deck at 12 stimulus phases with phi at 2 kHz and 1 kHz at tt, slow and fast, and the zero deck at 70 C with mismatch samples 1 to 13 at each corner. The CI run of build 2710641 ran all 32 whole-channel runs to their end, the 20 zero samples among them.
   * - V3
     - The corrected count at tt was 2.4 counts above the ideal, and simulator settings moved it by 5.2 counts at fast.
     - serious
     - The source was the logic's input bridge, whose unknown band between two thresholds clocked the logic twice a cycle, so the window closed after one period of phi. The bridge has one threshold at half of dvdd, and tests/test_cosim_bridge.py checks that ten cycles move the count by ten.
     - CI runs of builds 2710641 and d4ea2c1: corrected counts 57.08, 58.15 and 57.21 at tt, slow and fast, as in the signoff run of build d1f34f5, and -57.50, -57.93 and -57.59 in the quadrature bench against -57.59. The same tt deck at reltol 3e-5 gives the same corrected count to 0.001 (57.076, a hand run of the deck written by signoff sim). On build d5ba452 at tt, a current in phase with phi gives a corrected count of 80.48 against 81.49 and a current in quadrature gives -0.04 against 0, so the remaining error was read as gain (-1.2%), not phase (hand runs of decks written by signoff sim). It is not a gain. The electrode audit of R1 shows the count's error following the decision pattern, -0.57 counts at 100 nA and +0.84 at 105 nA, from ce moving with each packet.
   * - V4
     - A whole real run took 25.5 CPU-minutes at tt, with about 400 of its 460 time points a cycle in the 40 ns after the two clock edges.
     - serious
     - The window opens on the first rising phi edge after 32 settle cycles, so a run is 297 cycles instead of 344. Looser tolerances were measured and not taken, because they stop the runs.
     - Not met. Measured on build 807a98d at slow (decks written by signoff sim, run by hand with every Newton iteration logged): a clock cycle costs 430 accepted and 150 rejected points and 1890 Newton iterations, of which the 20 ns after the rising edge take 50% and the 40 ns after the falling edge 31%. Ideal steering gates cut the points of the rising edge from 131 to 89 a cycle, and an ideal comparator cut those of the falling edge from 90 to 33 (first 100 us). A whole real run at slow takes 23.1 minutes of CPU (build d5ba452, twelve runs on 8 cores) and 22.6 minutes with the feedforward steering gates (build 2710641, six runs on 8 cores), so the latches were not where the points go. The CI run of build 2710641 on a clean clone took 5331 s on 8 cores, against the 30-minute aim and the 60-minute limit. The CI run that landed build 3b41f5d took 2354 s, under the 60-minute limit and over the 30-minute aim. Taken up again under X1, where a whole real run at slow now takes 272 CPU-s.
   * - V5
     - The decks found their operating point only through ngspice's transient fallback.
     - serious
     - The reset switch also closes from rst_n through a kit nand2b, so C_int is shorted at the operating point.
     - All 32 whole-channel runs of the signoff run of build d1f34f5 found their operating point by gmin stepping, none through the transient fallback. The stability bench at tt found its point only by the fallback, because its ideal 100 nA references had no compliance. They now come through mirrors and the deck has 1 TOhm shunts, and it converges at every corner (doc/failures.md).
   * - V6
     - The zero count read -8 at slow and 70 C.
     - serious
     - The operating point fix removed it. The earlier figure also came from the doubly clocked logic.
     - Zero bench at 70 C, CI run of build d4ea2c1 with the reset released at the worst phase of R2: raw counts -2, 2 and 0 at tt, slow and fast (corrected -0.34, 0.12 and 0.21). zero_sigma: all 20 samples run, with corrected offsets of -0.26 to 0.22 %FS and a sigma of 0.115. The stretch row (0.5 %FS) is missed at tt and slow, because the count moves in steps of 2 (pending key zero_stretch).
   * - V7
     - C_int was one cap_cmim past the kit's MIM.g area and its PCell's 8 pF.
     - serious
     - C_int will be parallel units within both limits when the integrator is drawn.
     - Not drawn yet, so no DRC has run (pending key layout).
   * - V8
     - The source and sink full scales had a mismatch sigma near 3%.
     - serious
     - Runs with mismatch on one group at a time found the bias NMOS copy (1.5 to 1.9%), the PMOS copy (1.5%), the sink main pair (1.2%) and the fine-branch split (0.8 and 1.1%) dominant, and the rppd at 0.05%. The NMOS units are now 2u/40u and the sink main pair 2.2u/16u.
     - ranges bench, 20 samples at tt: sigma of the source and sink full scales 1.91% and 2.92% before (signoff sim, schematic), 0.90% and 1.98% now on the 100 nA range (signoff run of build d1f34f5), and 2.23% and 3.37% before, 1.24% and 1.65% now on the 10 nA range. Not under 1% for the sink. Sizes that reach 0.4 to 0.8% settle in 155 us in the startup bench, so the rest needs a lighter reference node or a lower-impedance branch-gate bias (pending key full_scale_sigma).
   * - W1
     - A stall sweep that never reaches the window leaves out the cases where the stalls sit.
     - serious
     - make robustness runs every case 64 cycles into its window, with phi at 2 kHz and 1 kHz, at every corner, and the zero deck at 70 C with mismatch samples 1 to 13.
     - All 111 planned runs made, and all reached their end (V2).
   * - W2
     - Judging the count against the nominal ideal can pass an unexplained error and fail a real full-scale shift.
     - serious
     - The count is judged against N (2/pi) A cos(theta) / I_FS with the corner's full scales, and R1 steps IREF by 5%.
     - Against the ranges bench's full scales at each corner (99.98, 99.93 and 99.91 nA on the 100 nA range), the corrected real counts are 0.58, 0.46 and 0.49 counts from N (2/pi) A cos(theta) / I_FS and the quadrature counts 0.10, 0.30 and 0.06 counts, within the 0.8 allowed (CI run of build 2710641). The IREF step of R1 moves the corrected count by 1.25 counts against 2.75, because the count carries an error of about one count that follows the decision pattern (R1, pending).
   * - W3
     - A slow comparator tap drifts into the window, and the start-up figure watched vcm and the bias currents only.
     - serious
     - The startup bench holds vcm, vcmf and vcmref within 0.5 mV of their final values beside the bias currents within 1%, with the comparator as a load. The vcm divider is 2 x 4 MOhm with 1 pF and the vcmf filter 3 MOhm with 0.5 pF.
     - startup bench, signoff run of build d1f34f5: 73.6, 92.2 and 57.9 us at tt, slow and fast, set by the bias currents. The references come within 0.5 mV in 44 to 69 us at slow (signoff sim).
   * - W4
     - The run-time target set at tt hid the slow corner, which costs 1.25 to 1.6 times as much.
     - serious
     - The target is a whole real run at slow of 5 CPU-minutes, recorded with CI's wall time.
     - See X1. A whole real run at slow takes 272 CPU-s by ngspice's analysis time, against 300.
   * - W5
     - The peak of v(vcm) - avdd/2 mixed its DC with its ripple.
     - serious
     - The excursion bench prints vcm_ripple_mv, half of max minus min over the first phi period of the window, and vcm_dc_mv, the mean offset, with 1 nA drawn from vcm.
     - Rows vcm_ripple and vcm_dc (V1).

Review of the closed channel
============================

A third review read build a18cb09, on which every transistor row was met on the schematic at tt, slow
and fast, ran its whole-channel benches again and read the landed files against the specification.
Every finding of this review is taken here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - X1
     - A whole real run cost 696, 722 and 728 CPU-s at slow, tt and fast, and CI on a clean clone 369 CPU-minutes. With the agreement bench's three real runs, four planted faults and an extraction that slows each run by a fifth, the complete list would come to about 500 CPU-minutes, near CI's limit on a slower machine.
     - serious
     - Each polarity steers all ten branches with one switch pair, driven from the up-shifter's own edges, and static range switches join the coarse branches to the fine one on the 100 nA range (source_sink holds 42 MOS instead of 108). The logic's outputs drive the shifters through their 3 kOhm drive resistance instead of kit buffers. trtol is 7 instead of 3. The edge guard stays.
     - A whole real run at slow takes 272 CPU-s by ngspice's analysis time (signoff sim of build c7faf43 alone on the machine, schematic), against 300 and the 180 aimed at, and 258 CPU-s in the CI run below. In that run the corrected real counts are 57.08, 58.15 and 57.22 at tt, slow and fast (57.08, 58.15 and 57.21 before) and the quadrature counts -57.50, -57.93 and -57.59, as before. The avdd current is 5.78 uA at tt. make robustness ran all 111 runs on build c0cf4ec to their end, 64 cycles into the window, in 11035 CPU-s (doc/robustness.md). The CI run of build 0e7002a on a clean clone with an empty HOME took 1131 s on 8 cores and 8963 CPU-s by /usr/bin/time -v (8871 user, 93 system), against 2667 s and 20729 CPU-s for build 752e232. Its 29 conversion runs (real, quadrature, zero and the 20 zero samples) took 7972 CPU-s by ngspice's figures. For the complete list on the same machine, an extraction that slows every simulation by a fifth adds 1790 CPU-s, the agreement bench's three whole real runs extracted about 980, four faults aimed at short benches, each rerun at three corners at up to 60 CPU-s a run extracted, about 860, and the model bench and the logic flow an allowance of 600. That is about 13200 CPU-s, or 28 minutes on 8 cores at the 99% use of this run, and 44 minutes on a machine 1.6 times slower (89 against 56 minutes for the review's CI runs), under the 60-minute budget. The 180 CPU-s aim is not reached. The comparator's StrongARM, untouched, took half the iterations of build fb49c58, and the edge guard takes a seventh of those of this build (tables below).
   * - X2
     - The startup bench drove iref from a bare source, while every conversion deck hangs 1 pF on it. With that 1 pF it read 125.95 us at slow and 101.7 us at tt against the 100 us row.
     - serious
     - The startup bench carries the 1 pF. A start-up aid in the bias block (xckick, xmkick, xmsense) lifts a node from the supply ramp through 0.15 pF, and an NMOS follower from avdd charges iref until a small copy of the mirror sees the units conduct and pulls the follower's gate to vss. At rest the follower's gate sits about 1 V below its source, so it leaks at most 2.1 fA into iref. The aid fires on the supply ramp only, so a reference current that arrives later starts without it (73.7 us after iref at tt, a hand run of the startup deck with iref delayed to 200 us). The faster start let the mirror units grow to 2u/60u (NMOS) and 3.3u/16u (PMOS). The README's port table allows at most 1 pF on iref.
     - startup bench with 1 pF on iref, CI run of build e5145b6, schematic: 56.8, 76.6 and 48.4 us at tt, slow and fast, set at slow by the comparator's tap (76.6 us), with the bias currents at 66.7 us. make crossings on build 7b1e824: 76.6, 79.7, 59.2, 49.4 and 74.5 us at the five crossings (doc/crossings.md), so the 80 us aim holds with 0.3 us to spare at ss, 3.6 V and 0 C. benches/startup_op.sp runs five copies of the bias block from different starting states, mirrors off with the aid released among them, and all meet the same operating point within 0.004 mV and 0.4 pA at tt, slow and fast, by the operating point and by a 1 ms transient from each state. The full-scale sigma of V8 with the longer units, on the same 20 draws at tt (a hand run of the ranges samples on build 922c85f of the aid's branch): 1.10% and 1.28% for source and sink on the 100 nA range and 1.60% and 1.61% on the 10 nA range, against 1.43%, 1.86%, 1.92% and 2.09% with the units of build c34c658. Units of 2u/80u reached 0.93% to 1.53% but their start-up swung between 70 and 85 us at slow_cold_high as the aid's sizes moved by 10%, so they were not taken. Still above 1%, listed as pending (full_scale_sigma).
   * - X3
     - A range change never restarted the conversion. Stepping from 100 nA to 10 nA one cycle before the window left up to 10 steps of the old range's residue, and a change inside the window mixed two full scales with done asserted.
     - serious
     - The logic registers the range on the clock (rng), and a change before done returns the sequence to its settle with the count cleared, so the window opens at the first rising phi edge after 32 settle cycles on the new range. A change after done leaves the count as it is, and rng follows.
     - Icarus test (tests/rtl/conversion_tb.sv), 5 nA at 135 degrees on the 10 nA range (ideal -57.63), the range stepped from 100 nA 10 cycles after the release, one cycle before the window and in mid-window: counts -60, -56 and -56, corrected -57.63 each, every window opening at least 32 cycles after the step. The same test on the logic of build a18cb09 fails four checks here. The step in the settle leaves 22 settle cycles on the new range. The step before the window reads -68 (corrected -65.97), and the step in mid-window reads -32 against -57.6. On transistors the zero deck with the range stepped from 100 nA to 10 nA one cycle before its window (benches/range_step.sp, signoff sim of build 39d328a at tt, schematic, 404 CPU-s by ngspice) reads a raw count of -2, corrected -0.34, within the 2 allowed.
   * - X4
     - The integrator reset could end before C_int was discharged. reset_int fell at the first rising clock edge after rst_n rose, so a 200 ns rst_n pulse 10 ns before an edge closed the reset switch for about 210 ns, and after an overload the rest of the charge outlasted the settle.
     - serious
     - rst_n is released through two flip-flops, so reset_int stays asserted through two rising clock edges after rst_n rises, at least one whole clock period (3.9 us). The benches raise rst_n one period earlier than before, so the loop is still freed at edge 6 and every window keeps its timing.
     - The Icarus loop model discharges C_int with a 100 ns time constant whenever reset_int is asserted or rst_n is low, and clips the integrator at 1 V. After 400 cycles of 50 nA in phase on the 10 nA range, a 200 ns rst_n pulse ending 10 ns before an edge, 35 cycles before a rising phi edge, gives a count of -2 against 0, with reset_int held 3915 ns. On the logic of build a18cb09 it reads 34 and reset_int falls 10 ns after rst_n. On transistors (benches/short_reset.sp, 45 nA in phase with phi until 300 ns before the pulse, then no input, signoff sim, schematic, 377 to 422 CPU-s by ngspice each): the overload leaves 0.92 V on C_int at tt and 0.74 V at slow, and the pulse leaves 13 mV and 40 mV (20 charge steps at slow), because the reset switch's time constant is about 47 ns at tt. With this build's logic (39d328a) the raw count is 0 at tt and at slow (corrected -0.29 and 0.05). With the logic of build a18cb09 it is 0 at tt and 34 at slow (20.9% FS), where the window opens with 70 mV still on C_int.
   * - X5
     - At every decision the comparator's filtered reference sat 10.7 mV above vcm, because the input pair's gate charge kicked the 4 MOhm tap while the OTA drove the other input. With a 3 sigma random offset the total reached 16 to 18 charge steps on the 10 nA range.
     - serious
     - Matched PMOS followers (4u/4u, each in its own well, biased by 8 MOhm rhigh from avdd) now sit between the comparator's input filters and its pair, so the followers supply the pair's gate charge. The tap is fed from vcm through 6 MOhm with no capacitor of its own beyond its route's 30 fF, so the 1 nA that the electrode bias may draw from vcm moves the reference too. Without the route's load two zero runs of a CI run stopped at comparator edges (doc/failures.md). A shorter tap settles sooner and lets more of the followers' kick reach vcm, so its length sets the start-up against the vcm ripple row. The followers add 1.6 mV to the offset sigma (3.8 mV with the pair), two MOS and two rhigh, and the whole tap change saves 0.19 uA of avdd.
     - The reference's offset from vcm 2 ns before a falling edge (ref_offset_mv of the excursion bench, CI run of build e5145b6, schematic): 0.15, 0.36 and -0.13 mV at tt, slow and fast, against 12.87 mV at tt on build 39d328a. The vcm ripple reads 0.31, 0.20 and 0.47 mV (row 0.5 mV) and the CE excursion 5.95, 5.24 and 7.11 mV (9.78, 7.04 and 13.54 on build 0e7002a). The S3 case on transistors (benches/settle_offset.sp, 9 nA in quadrature on the 10 nA range at slow, a threshold shift on the reference-side input device): on build 39d328a, with -26 mV and the 7.06 mV of the tap, 16.9 steps in all, the count read -4 against 0.07 (corrected -0.10), which misses. On build 48af515 (tap of 6.25 MOhm without its route) the reference adds 0.37 mV at the decision. With -26 mV, 13.5 steps in all, the count reads 0 (corrected 0.09), and with -33 mV, 17.1 steps in all, it reads -6 (corrected -0.12), so about 13 steps of total offset still settle within the 32 cycles and 17 do not (signoff sim at slow, schematic, 277 and 273 CPU-s by ngspice). A 17-step total now needs a random offset near 9 sigma, where 3 sigma gives about 6 steps with the followers.
   * - X6
     - Convergence was shown on the 100 nA deck only. The 10 nA decks kept the default chgtol of 1e-14 C against a 39 fC charge packet, and the quadrature deck had moved 0.24 count with the truncation tolerance.
     - serious
     - None needed. The 10 nA decks give the same corrected count with chgtol 1e-16 and reltol 3e-5 as with CI's settings.
     - The quadrature deck at tt reads -57.502 with chgtol 1e-16 and reltol 3e-5 against -57.50 with CI's settings on build fb49c58 (hand run of signoff sim with the settings changed, 1686 CPU-s by /usr/bin/time), and -57.502 against -57.502 on build c0cf4ec (742 CPU-s). The zero deck at tt and 70 C on build c0cf4ec reads -0.348 against -0.341 (735 CPU-s). The CI figures come from the CI run of build 0e7002a, whose circuits and benches are those of c0cf4ec. Both decks are within 0.01 count, against the 0.3 allowed, so CI's settings stay.
   * - X7
     - The stability bench biased the OTA from an ideal 0.5 uA and an ideal vcmf.
     - minor
     - Each case of the stability bench has its own bias block with 100 nA and 1 pF on its iref. The OTA takes iota and vcmf from it, source and sink take isrc, isnk and the dump, and the comparator takes vcmref, as in the channel. The electrode returns to a source that follows the case's vcm, as the working electrode does in the conversion benches.
     - stability bench, signoff sim of build 9b903df, schematic: lowest margin 80.6, 80.2 and 80.4 deg at tt, slow and fast (80.1, 79.7 and 80.0 with ideal bias). On build 48af515, with the aid and the comparator's followers: 80.8, 80.3 and 80.6 deg, unity-gain frequency 2.16, 2.24 and 1.94 MHz, gm 36.8, 40.3 and 31.7 uS, out within 0.21 mV and x within 0.07 mV of vcmf. A run costs 12 to 14 CPU-s by ngspice, 3 to 5 more than with ideal bias. make crossings gives 80.1 to 81.2 deg at the five crossings.
   * - X8
     - In a clean clone, make test failed at once, because only .ci/run installed pytest.
     - minor
     - make test builds its own virtual environment (build/venv) from requirements.txt and runs pytest in it.
     - A clone of build 39d328a on this machine's python3, which has no pytest: make test passed 60 tests in 11 s.
   * - X9
     - Every whole-channel run logs "output scheduled with impossible delay (-8.006e-09) at 1.0006e-08/1e-09" from d_cosim.
     - minor
     - Explained, not removed. d_cosim first runs Icarus at ngspice's first accepted time point, 10.006 ns into a run with a 1 us output step (src/xspice/icm/digital/d_cosim/cfunc.mod in imr/ngspice). The logic's reset values leave the wrapper at 1 ns after its 1 ns output delay, so d_cosim passes them on at 10 ns with a 1 ps delay and the warning. Until then every output holds d_cosim's initial 0, which is its reset value except for reset_int, and rst_n closes the reset switch through the kit nand2b by itself. A first step under 1 ns would need another output step for every run, which changes the step control of the whole channel, so the warning stays with a comment in rtl/conversion_cosim.sv.
     - Every log of this build shows the warning once, at 10 ns, and no other d_cosim message.
   * - X10
     - count.py read the residue with the nominal 20 pF, while cap_cmim moves by 10% at the wcs and bcs corners.
     - minor
     - The conversion decks print C_int at the run's corner, read from the kit's capacitor instance (20.03, 22.03 and 18.03 pF at tt, slow and fast), and count.py reads the residue with it. A log without it fails the readout.
     - tests/test_count.py checks that a residue of two steps reads 0.2 count more on 22 pF and 0.2 less on 18 pF, and that a log without C_int fails.

Where a clock cycle's time goes (X1)
------------------------------------

Each figure is per steady clock cycle of the real deck at slow, from ngspice's ``rusage all`` at 80 and
160 us (20.5 cycles), with the run paused and resumed between the two readings. The trial decks were
run by signoff sim and are not kept in the repository. Each trial replaces one chain of build fb49c58
by an ideal stand-in (B sources, or XSPICE gates and latches for the comparator). CPU figures come from runs with up to seven side by side, so
points and iterations are the measure. MOS counts the kit cells' devices too.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 8

   * - Deck
     - Accepted points
     - Rejected points
     - Newton iterations
     - CPU (s)
     - MOS
   * - build fb49c58 as built
     - 421
     - 144
     - 1850
     - 1.88
     - 236
   * - edge guard removed
     - 331
     - 125
     - 1648
     - 2.03
     - 236
   * - kit buffers on the logic's outputs ideal
     - 415
     - 142
     - 1819
     - 2.01
     - 224
   * - up-shifters of up, dn and rng ideal
     - 386
     - 122
     - 1658
     - 1.85
     - 218
   * - steering delay chains and gates ideal
     - 376
     - 125
     - 1629
     - 1.53
     - 168
   * - bridge drivers (phase latch, phase and reset drivers) ideal
     - 421
     - 145
     - 1855
     - 2.00
     - 214
   * - comparator ideal (decision at the falling edge, held)
     - 277
     - 63
     - 909
     - 1.07
     - 203
   * - comparator clock inverter, up-shifter and evaluate driver ideal
     - 409
     - 133
     - 1750
     - 2.03
     - 228
   * - comparator output inverters, SR latch and down-shifter ideal
     - 408
     - 133
     - 1746
     - 2.04
     - 222
   * - comparator inputs through ideal buffers, so its kick stays off out
     - 404
     - 139
     - 1766
     - 1.93
     - 236

- The comparator is half of the iterations, and most of that half is the StrongARM itself. Its
  precharge after the rising edge, and its evaluation, regeneration and the decay of the losing side to
  0 V after the falling edge, take about 650 iterations a cycle. The clock path, the output path and
  the kick into out take about 100 each.
- The steering delay chains and the up-shifters come next, about 200 iterations each, and the edge
  guard takes about 200, mostly as 80 points a cycle in the quiet part between the edges.
- The bridge drivers switch only at phi edges and cost nothing but their device evaluations.
- Device evaluation is 85% of the CPU, so every MOS removed saves about 0.4% of a run.

The cuts, measured on the same slice:

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 8

   * - Deck
     - Accepted points
     - Rejected points
     - Newton iterations
     - CPU (s)
     - MOS
   * - one steering pair a polarity, driven from the shifters' edges, static range switches
     - 369
     - 120
     - 1573
     - 1.40
     - 170
   * - and the logic's outputs through 3 kOhm in place of kit buffers
     - 364
     - 117
     - 1541
     - 1.29
     - 158
   * - and trtol 7 (build c0cf4ec as built)
     - 301
     - 85
     - 1234
     - 1.15
     - 158
   * - build c0cf4ec without the edge guard (not taken)
     - 207
     - 78
     - 1068
     - 0.86
     - 158
   * - build c0cf4ec with reltol 3e-4 and without the edge guard (not taken)
     - 145
     - 44
     - 824
     - 0.61
     - 158

- The break-before-make now comes from the up-shifter. Its falling node is pulled down by a wide NMOS,
  and its rising node follows through a weak PMOS only after, so a switch whose gate follows a falling
  node turns off some ns before its partner turns on. The sink switches take the shifter's nodes
  directly and the source switches through one inverter.
- Points 2 to 20 ns after the rising edge fell from 175 to 93 a cycle, and the
  dump's peaks from 61.5, 44.7 and 75.1 mV to 34.9, 32.9 and 39.6 mV at tt, slow and fast, because two switches
  instead of four change over at each edge.
- Against trtol 3 at the same settings, trtol 7 moved the real deck's corrected count by under 0.001
  count at every corner (57.082, 58.15 and 57.221, signoff sim of build 3361906 without the guard,
  schematic).
- Without the edge guard the real deck ran to its end at every corner with the same corrected counts,
  but make robustness on build 3361906 stopped the real deck at tt with phi at 2 kHz and a lead of 30
  degrees at 59.594 us, on the corner of clock edge 15, the failure that the guard was made for. The
  guard stays as it was, 0.5 ns steps for 20 ns after each edge.
- The guard's cost is 80 points a cycle between the edges. ngspice applies a device's bound in its
  truncation check (src/osdi/osditrunc.c in imr/ngspice) and rejects a point whose bound is under 0.9
  of the step that reached it, so each step that lands near an edge is rejected, restarts at 0.5 ns
  and doubles again. Windows of 6 ns with 1 ns steps saved 1 to 6% of the iterations. A bound of 0.8
  of the time since the last edge, free on the edge itself, cost nothing on the slice, but the real
  deck at tt with a lead of 30 degrees stopped at clock edge 13, because the step that leaps the ramp
  diverges before its point can be rejected. Clock and phi with smooth tanh edges stopped the slice at
  37.86 us. None of these is taken.
- reltol 3e-4 with trtol 7 and no guard moved the corrected count at slow by 0.63 count (58.777 against 58.15) and stopped the
  runs at tt and fast 12 to 14 ns after a falling clock edge, in the comparator's regeneration.

Review of the faster channel
============================

A fourth review held build c34c658, on which source_sink steers each polarity with one switch pair. It
found no serious fault, and the two minor ones below are taken here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Y1
     - The source and sink output devices (xmpout, xmnout) kept only 0.18 V across them at fast, near their saturation voltages of 0.157 and 0.173 V, against 0.33 and 0.31 V at tt and 0.47 and 0.44 V at slow. Their branch gates sat below the reference gate by an rhigh drop, which moves by a third over the corners while the gate voltages it spans do not.
     - minor
     - Each polarity's branch gates come from a column of their own, a long diode in strong inversion (PMOS 0.5u/40u, NMOS 0.5u/72u) below its rail with the same 1.5 MOhm rppd as the output's degeneration, fed by a new 100 nA copy in the bias block (xmn5, xmp3). The column's overdrive sits 0.49 V (source) and 0.42 V (sink) above the branches' at tt, less the branches' higher threshold from the body effect, and follows the corners with theirs. The reference diodes now take the bias block's currents directly. A first repair with PMOS lift diodes in the reference stack kept 0.28 to 0.46 V but stopped whole-channel runs (doc/failures.md). The columns cost 0.2 uA of avdd. The ranges bench prints the least voltage across each output device over its phases, and benches/ranges_op.sp gives the operating point by hand on the schematic.
     - benches/ranges_op.sp on the circuits of build 2a878a9 at tt, slow and fast, schematic: xmpout keeps 0.350, 0.329 and 0.385 V and xmnout 0.334, 0.333 and 0.338 V, against saturation voltages of 0.13 to 0.17 V, and against 0.326, 0.471 and 0.180 V and 0.308, 0.435 and 0.183 V on build 4cba33d. Above the coarse branches' saturation voltage at slow and 2.7 V, with x 0.3 V towards their rail, the branches keep 0.354 V (source) and 0.345 V (sink), against 0.209 and 0.243 V. The ranges bench in the CI run of build 2a878a9 gives 0.349, 0.328 and 0.385 V (source) and 0.333, 0.333 and 0.337 V (sink) as the least over its phases, and make crossings on the same build 0.328 to 0.382 V and 0.329 to 0.336 V at the five crossings (doc/crossings.md). Over the 20 ranges samples at tt (CI run) the least voltages are 0.324 and 0.306 V, and the full-scale sigma is 1.06% and 1.35% on the 100 nA range and 1.28% and 1.59% on the 10 nA range. At fast (signoff sim ranges --corner fast by hand, same circuits) they are 0.361 and 0.312 V, and 1.02%, 1.34%, 1.27% and 1.55%. The new devices change every later draw. With the old draws kept (the rhigh left in place between vss and vss, the columns placed last and fed by ideal 100 nA, a hand run at tt) the samples give 1.09%, 1.14%, 1.40% and 1.24%, against 1.09%, 1.14%, 1.40% and 1.25% on build 4cba33d, so the columns leave the spread as it was. In the CI run of build 2a878a9 every transistor row is met and all 29 conversion runs reach their end, and make robustness on the same build ran all 111 of its runs to their end (doc/robustness.md). doc/failures.md has the runs that stopped with the first repair.
   * - Y2
     - The branch-gate decoupling devices (xmpdec, xmndec, 10u by 10u) are inverted at every corner and hold about 0.5 pF each, not the 0.2 pF that their comments stated.
     - minor
     - The comments give the gate capacitance at the operating point. The size stays.
     - ranges_op on the circuits of build 2a878a9 at tt, slow and fast, schematic: xmpdec 0.438, 0.424 and 0.452 pF, xmndec 0.417, 0.404 and 0.430 pF. The ranges bench's compliance figure (the full scale's drift 20 to 30 us after x steps 0.3 V towards the rail) is 0.00006%, 0.00003% and 0.0002% at tt, slow and fast, against 0.0045%, 0.0064% and 0.0039% on build 4cba33d, because the branch gates now sit on a diode and recover sooner.

Drawn core
==========

The integrator, the switches and source_sink are drawn by one short script each (layout/), which places
the kit's PCells, drawn through KLayout one at a time, and wires them with gdstk. Each block passes the
kit's KLayout DRC and signoff's LVS in a configuration of its own (signoff/integrator.toml,
switches.toml and source_sink.toml), with one row on the block alone. The channel's configuration
simulates the three from Magic's C-only extraction, and the estimated wire and plate loads have left
their schematics.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Block
     - Devices
     - As drawn
   * - integrator
     - input pair xm1, xm2
     - 24 fingers of 8 um in units of two, D ABBA ABBA ABBA D, in a well of their own on tail. The dummies have every terminal on tail.
   * - integrator
     - NMOS mirror xm3, xm4
     - single 7 um fingers, D A B B A D, with the cascodes xm5 and xm6 beside them.
   * - integrator
     - C_int
     - four 5 pF units of 57.75 um in a 2 by 2 array, all with the top plate on ca, on one TopMetal1 sheet (ca) and one Metal5 sheet (cb). ca and cb leave mirrored about the array's middle. No circuit lies under a MIM.
   * - switches
     - bridge xs1a, xs1b, xs2a, xs2b with their dummies
     - four rows mirrored about the axis between the ca and cb straps (x to ca, out to ca, out to cb, x to cb), each switch between its half-size dummies. The gate trunks come down in pairs, so each switch sees the other phase's trunk at the same distance. The reset switch stands across the axis.
   * - switches
     - phase drivers
     - one cell placed twice (ramp resistor, ramp capacitor, inverter, pull-up, pull-down and one half of the phase latch).
   * - source_sink
     - branches
     - per polarity a stack of twelve single fingers at a 1.2 um pitch: a dummy, four coarse, the fine branch, five coarse, a dummy. The common node (pc, nc) is one bar on one side and the coarse drains one bar on the other. Dummies are tied wholly to their rail.
   * - source_sink
     - degeneration rppd
     - each polarity's three 1.5 MOhm units (output, reference, branch-gate column) side by side, with a two-stripe dummy tied to vss at each end of the group.
   * - source_sink
     - rings
     - an n-tap ring on avdd around the source's well and a p-tap ring on vss around the sink. The shifters and gate inverters sit outside both rings.

Wires that carry signal charge
------------------------------

Extracted capacitance of each net, the sum of Magic's capacitors on it in the block's own extraction
(make extract on build 3468f18).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Net
     - Total (fF)
     - To vss (fF)
     - Where
   * - x
     - 38.4
     - 16.1
     - 31.4 in the integrator (9.4 to tail, 4.5 to vcmf), 3.2 in the switches and 3.8 in source_sink, against 2 pF of C_X.
   * - out
     - 10.9
     - 4.6
     - 8.1 in the integrator and 2.8 in the switches.
   * - ca
     - 32.8
     - 18.3
     - 30.2 in the integrator, 12.9 of it to cb, and 2.6 in the switches.
   * - cb
     - 127.0
     - 112.7
     - 124.5 in the integrator, mostly the Metal5 sheet over the substrate, and 2.5 in the switches.
   * - f1, f2
     - 17.7, 19.3
     - 3.7, 2.0
     - folding nodes, 6.8 and 10.4 to tail and 3.8 between them.
   * - pf, nf
     - 2.9, 5.9
     - 0.1, 2.1
     - steering nodes, 1.1 and 1.6 to the coarse drains, 1.0 from nf to x.
   * - pc, nc
     - 2.3, 2.7
     - 0.5, 1.7
     - common nodes of the branches.
   * - g1, g2, gr
     - 13.5, 13.4, 14.2
     - 7.3, 7.3, 1.4
     - bridge gates, 3.4 between g1 and g2. gr couples 7.8 fF to enbr, and neither moves during a conversion.

The plates differ by 94 fF, against the 50 fF of the estimates they replace. At each reversal of phi
the bridge moves the charge of the plate loads between x and out, and the difference carries
94 fF times the voltage on C_int, which stays within a few tens of mV while the loop tracks. That is about
3 fC, or 0.01 charge step, a reversal, and four reversals in N = 256 leave under 0.05 count, so the
plates are not balanced further.

Area
----

signoff's figures on build 3468f18 (bounding boxes of the blocks).

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Area (um2)
     - Parts, roughly
   * - integrator
     - 21,143
     - 121.3 by 174.3 um. C_int 13,760 (the Metal5 sheet of 117.3 um), C_X 1,420, xrc 370, transistors 2,160, wiring and empty space 3,430.
   * - switches
     - 1,627
     - 38.2 by 42.6 um. Ramp capacitors 324, resistors 150, devices and taps 450, wiring and empty space 700.
   * - source_sink
     - 19,653
     - 94.0 by 209.0 um. The row of six 1.5 MOhm rppd and four dummies 13,150, the sink's ring 2,920, the source's ring and well 1,600, shifters and inverters 390, wiring and empty space 1,600.
   * - core
     - 42,423
     - 0.042 mm2, against the aim of 0.03 mm2 and the 0.045 mm2 a channel of the reference chip (multi-channel impedance extraction chip, section "Test Results").

The core lands 12,400 um2 above its aim. What would bring it down:

- The degeneration resistors are 31% of the core. In rhigh (1,300 Ohm a square against 250 for rppd) the six units would take about a fifth of the area, some 10,000 um2 less, at the cost of rhigh's larger mismatch and temperature coefficient in the full scale's ratio.
- C_int over the OTA and C_X would save the integrator's lower strip, about 6,000 um2, with a grounded Metal4 sheet between the bottom plate and the devices.
- Laying xrc along the bottom of the integrator would close its empty patch, about 1,500 um2.

Fingers merged for simulation
-----------------------------

Magic writes every finger as a device, so its extraction has 46, 37 and 60 MOS in the three blocks
against 13, 37 and 44 in the schematics. ngspice evaluates every PSP instance at every iteration, so
layout/merge.py joins parallel fingers into one device of the drawn finger count, with Magic's junction
areas, and drops dummies shorted on all terminals. Every capacitor stays. signoff checks that the
merged netlist matches the schematic.

The real deck at tt, three runs side by side on the circuits of build a30adb8 (signoff sim, ngspice's
own analysis time):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist of the core
     - CPU (s)
     - Count
     - Corrected
   * - schematic, no wire loads
     - 346.3
     - 56
     - 57.297
   * - extracted, fingers merged
     - 364.1
     - 56
     - 57.297
   * - extracted, as Magic writes it
     - 502.7
     - 56
     - 57.298

The three take about the same number of iterations (385,503, 390,953 and 391,015), so the merge
saves the evaluation of the extra fingers and leaves the count as it was. The extraction costs 5% on
the schematic. In the CI run of build a30adb8 the 29 conversion runs took 9525 CPU-s, against 9090 on
the schematic of build 2a878a9, and the whole run 10896 CPU-s (182 CPU-minutes) in 24 minutes on
8 cores.

Open after drawing
------------------

- make crossings on build b81b9ff meets every row at the five crossings with the core extracted, but
  for the stability bench at ss MOS with bcs passives, 3.3 V and 27 C, which finds no operating
  point. Either the integrator or source_sink from its schematic lets it converge, and three attempts
  on the bench's operating point are in doc/failures.md. It stands in the pending list
  (stability_crossing).
- The full-scale sigma over the 20 ranges samples reads 0.89%, 1.12%, 0.95% and 1.62% on the
  extracted source_sink (CI run of build a30adb8), with draws that differ from the schematic's.
- The zero count's stretch row stays missed. The CI run of build a30adb8 read 0 at its one release
  phase, but the release sweep reads plus or minus 2 at 5 of 16 phases (doc/release_sweep.md,
  pending key zero_stretch).
