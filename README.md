# Jinloq

Jinloq is one channel of a lock-in impedance-to-digital converter, hard IP on IHP SG13G2 for a biosensor chip that reads lipid-bilayer and protein electrodes by impedance spectroscopy. The electrode current enters the counter electrode, which an integrator holds at the common-mode voltage. The integrating capacitor sits in an H-bridge that the reference square wave phi reverses, so the capacitor integrates phi times the input current. Each cycle of the 256 kHz clock a StrongARM comparator decides whether a degenerated 100 nA (or 10 nA) source or sink returns a packet of charge, and the up/down count of those decisions over N cycles is the demodulated current, N (2/pi) A cos(theta) / Iref as a 14-bit signed count.

```
                avdd
                 |          source_sink (100 nA, 1 + 9 branches)      bias: iref mirrors, vcm, dump
  WE ~~ Rs --+-- Rm||Cm --+ ce -------------+-------------------+
  (bench)                 |                 |   switches        |
                          |              phi1/phi2   C_int       |
                          +--(-) OTA (+)-- vcmf  +---||---+      |
                                   | out --------+        +------+
                                   +--> comparator (vs vcm) --> conversion logic --> up/dn
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | iref mirrors for the OTA, the source and sink references and their branch-gate columns, vcm divider, filtered vcm, dump follower |
| integrator | spice/integrator.spice | PMOS-input folded-cascode OTA, C_int of 20 pF, C_X of 2 pF |
| switches | spice/switches.spice | H-bridge with dummies, reset switch, up-shifting drivers that set the dead time |
| comparator | spice/comparator.spice | clock up-shifter, StrongARM, SR latch, output down-shifter |
| source_sink | spice/source_sink.spice | degenerated PMOS source and NMOS sink, ten-branch split, steering to ce or the dump |
| phase_gen | rtl/phase_gen.sv, spice/phase_gen.spice | cross-coupled NOR2 pair of kit cells |
| conversion | rtl/conversion.sv | reset, settle and window sequence, decision register, steering gates, saturating counter |
| channel | spice/channel.spice | the blocks wired, the logic in d_cosim (Icarus) with its outputs through their drive resistance |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, dvdd, vss | supply | 2.7 to 3.6 V, 1.08 to 1.32 V, 0 | analog and logic rails, one ground |
| iref | input | analog | 100 nA reference current sunk to vss, from a source with at most 1 pF on the pin |
| ce | inout | analog | counter electrode, held at vcm |
| vcm | output | analog | reference for the working-electrode bias, at most 1 nA and no signal current |
| clk, phi | input | dvdd | 256 kHz update clock, and the reference square wave moving on its rising edges |
| rst_n | input | dvdd | active-low reset (the loop runs from the second rising clk edge after release) |
| range | input | dvdd | 0 for 100 nA and 1 for 10 nA, registered on clk (a change before done restarts the settle) |
| nsel2 to nsel0 | input | dvdd | N = 256 x 2^nsel, and 8192 for 6 and 7 |
| done, count13 to count0 | output | dvdd | conversion finished, and the 14-bit two's-complement count |

## Layout

The core (integrator, switches and source_sink) is drawn by one script a block in layout/, which places the kit's PCells, drawn through KLayout, and wires them with gdstk. `make layout` writes build/gds/BLOCK.gds, and `make extract` has signoff write Magic's C-only extraction of each block and merges its fingers back into the schematic's devices for simulation (layout/merge.py). The comparator, the bias block and the logic are not drawn. Each block passes the kit's KLayout DRC and signoff's LVS, and meets one row of its own, in its configuration:

| Block | Configuration | Row | Area (um2) | Size (um) |
|---|---|---|---|---|
| integrator | signoff/integrator.toml | OTA gm of at least 30 uS | 21,143 | 121.3 x 174.3 |
| switches | signoff/switches.toml | dead time of at least 10 ns, and the layout fault | 1,627 | 38.2 x 42.6 |
| source_sink | signoff/source_sink.toml | range ratio of 9.7 to 10.3 | 19,653 | 94.0 x 209.0 |
| core | | | 42,423 | |

The areas are signoff's figures on build 3468f18. The core takes 0.042 mm2, against the aim of 0.03 mm2 and the 0.045 mm2 a channel of the reference chip (multi-channel impedance extraction chip, section "Test Results"). doc/design_review.rst (Drawn core) gives the matching, the wires that carry signal charge, the area of each part and what would bring it down.

| integrator | switches | source_sink |
|---|---|---|
| ![integrator](doc/integrator.png) | ![switches](doc/switches.png) | ![source_sink](doc/source_sink.png) |

The pictures are drawn from the GDS by layout/picture.py (`make pictures`).

## Results

Every figure below comes from the whole CI run (`.ci/run`) of build a30adb8 on a clean clone with an empty HOME, with the core (integrator, switches and source_sink) extracted from its layout, the bias block and the comparator from their schematics, and the logic from its RTL in d_cosim. Every row but comparator_delay, whose bench holds the comparator alone, simulates the drawn blocks of its bench from their extraction. signoff marks a row "schematic" wherever a block of its bench is not drawn. The run took 1426 s on 8 cores (10896 CPU-s by /usr/bin/time -v). The three drawn blocks ended SIGNOFF PASS and the channel SIGNOFF OPEN, with every transistor row met and the model and logic rows pending. Whole-channel rows are at N = 256 with phi at 2 kHz, and the zero rows at 70 C with the reset released at the worst phase of the release sweep.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| real_error, 50 nA in phase, 100 nA range (%FS) | 4 | 1.01 (count 56, corrected 57.30, ideal 57.65) | 1.01 (count 56, corrected 57.35) | 0.22 (count 58, corrected 57.57) |
| conversion_typical (%FS) | 4 | 1.01 | | |
| quadrature_error, 5 nA, 10 nA range (%FS) | 4 | 0.98 (count -56, corrected -57.53, ideal -57.59) | 1.48 (count -60, corrected -57.65) | 0.25 (count -58, corrected -57.44) |
| zero_offset, raw count (%FS) | 2 | 0 (count 0, corrected -0.30) | 0 (count 0, corrected -0.31) | 0 (count 0, corrected -0.28) |
| zero_sigma, 20 samples at tt (%FS) | 1.5 | 0.089 (corrected offsets -0.25 to 0.30) | | |
| range_ratio | 9.7 to 10.3 | 10.000 | 10.000 | 10.000 |
| range_ratio_mismatch, 20 samples at tt | 9.7 to 10.3 | 9.896 to 10.124 | | |
| ce_excursion, 100 nA, phi edges on the current peaks (mV) | 20 | 6.08 | 5.32 | 7.26 |
| vcm_ripple, 1 nA drawn from vcm (mV) | 0.5 | 0.297 | 0.195 | 0.458 |
| vcm_dc (mV) | -20 to 20 | -2.20 | -2.92 | -1.49 |
| phase_margin, lowest of three electrode cases (deg) | 55 | 79.8 | 79.3 | 79.7 |
| startup, supplies ramped from 0 in 10 us, timed from the start of the ramp (a faster ramp can take longer), 1 pF on iref, bias currents within 1% and references within 0.5 mV (us) | 100 | 56.6 | 76.5 | 48.0 |
| supply_current, iref included (uA) | 12 | 6.02 | | |
| dead_time_min and dead_time_max, both rails at both ends (ns) | 10 to 30 | 17.0 to 21.1 | 21.7 to 27.5 | 13.3 to 16.1 |
| comparator_delay, both rails at both ends (ns) | 300 | 8.9 to 12.1 | 9.2 to 13.5 | 9.1 to 11.8 |

Against the schematic of build 2a878a9 (CI run), the extracted core leaves the corrected real counts within 0.01 count and moves the quadrature counts by at most 0.22 count (at slow). The zero count at slow fell from 2 to 0, and its corrected count moved by 0.42. The phase margin is 1 deg lower, and the dead times are 1 to 2 ns longer, mostly through the wiring on the ramp nodes.

The stretch row for the zero count (0.5 %FS) is not met. The count moves in steps of 2 (1.23 %FS), and the raw count reads 0 or plus or minus 2 with the phase of the reset release against phi (doc/release_sweep.md).

Other figures:
- The 29 conversion runs of the CI run above (real, quadrature, zero and the 20 zero samples) took 9525 CPU-s by ngspice's analysis time, against 9090 CPU-s for the schematic of build 2a878a9, and a whole real run 325, 340 and 349 CPU-s at slow, tt and fast, with eight runs side by side. doc/design_review.rst (X1) gives where a clock cycle's time goes, and its section on the drawn core the cost of the extraction.
- Against the full scales of the ranges bench at each corner, the corrected real counts sit -0.37, -0.35 and -0.02 counts from N (2/pi) A cos(theta) / I_FS at tt, slow and fast, and the quadrature counts 0.08, -0.01 and 0.09 counts, within the 0.8 counts that the review allows (W2). On build e5145b6 the fast real count sat 1.17 counts above.
- The quadrature deck at tt and the zero deck at tt and 70 C give the same corrected counts within 0.01 with chgtol 1e-16 and reltol 3e-5 as with CI's settings (-57.502 and -0.348, hand runs of signoff sim on build c0cf4ec). The real deck's corrected counts moved by under 0.001 between trtol 3 and 7.
- The dump sits up to 35.5, 33.6 and 39.7 mV from vcm at tt, slow and fast (excursion bench), within the plan's 50 mV. The bias block draws 1.21, 0.92 and 1.66 uA (ranges bench), over the plan's 1.5 uA at fast.
- The comparator's reference sits 0.14, 0.35 and -0.13 mV from vcm at the decision at tt, slow and fast (excursion bench), against 12.87 mV at tt before its input followers.
- The source and sink full scales are 99.95 and 99.99 nA at tt (ranges bench). Over the 20 ranges samples at tt their sigma is 0.89% and 1.12% on the 100 nA range and 0.95% and 1.62% on the 10 nA range, against the 1% aim. The extracted netlist lists its devices in another order than the schematic, so the samples drew new values (1.06%, 1.35%, 1.28% and 1.59% on the schematic of build 2a878a9).
- The source and sink output devices keep at least 0.349, 0.328 and 0.385 V (xmpout) and 0.333, 0.333 and 0.337 V (xmnout) over the ranges bench's phases at tt, slow and fast, and 0.314 V or more over the 20 samples at tt. On the schematic of build 2a878a9 they kept 0.328 V or more at the five crossings (doc/crossings.md) and 0.306 V or more over the samples at tt and at fast. Their branch gates come from columns of their own, and with the earlier rhigh lift xmpout kept 0.18 V at fast.
- The zero deck at tt with the reset release stepped through one phi period in 16 steps reads raw counts of 0 or plus or minus 2 and corrected counts of -0.343 to 0.279 (doc/release_sweep.md, build a18cb09, before the steering change of X1). The zero bench runs at the worst of these phases.
- With a comparator offset of 13.5 charge steps in all and 9 nA in quadrature on the 10 nA range, the channel reads 0 at slow against an ideal of 0.07, and with 17.1 steps it reads -6 (benches/settle_offset.sp, hand runs of signoff sim of build 48af515 at slow, schematic).
- The zero deck with the range stepped from 100 nA to 10 nA one cycle before its window reads -2 (corrected -0.34) at tt, and after an overload that leaves 0.74 V on C_int a 200 ns reset pulse gives a count of 0 at tt and slow (hand decks range_step and short_reset, signoff sim of build 39d328a, schematic).
- With IREF and the readout's full scale at 105 nA the real deck at tt reads 55.83 corrected, 1.25 counts below the 100 nA run, where the 5% step explains 2.75 (hand decks electrode_real and iref_step, signoff sim of build 0e7002a at tt, schematic, 260 CPU-s each by /usr/bin/time). The loop's charge accounting holds to 0.08 count. The rest is the electrode's charge, which ce's 1.3 mV or -3.3 mV offset during each packet moves by about one count with the decision pattern (benches/electrode_charge.py). This is listed as pending and was not run again on these circuits.
- With the core extracted, each block's bench meets its row at five crossings of process, supply, temperature and passives, but for the stability bench at ss MOS with bcs passives, 3.3 V and 27 C, which finds no operating point (doc/crossings.md, build b81b9ff, and doc/failures.md). It is listed as pending (stability_crossing). Start-up at the crossings takes at most 79.4 us, with the supplies ramped from 0 in 10 us, timed from the start of the ramp. A faster ramp can take longer.
- make robustness on build d33a673, with the core extracted, made all 111 of its planned whole-channel runs, 64 cycles into the window, and every one reached its end, in 17383 CPU-s by ngspice with eight cases side by side, against 11810 CPU-s for the schematic of build 2a878a9 in another sitting (doc/robustness.md). They are the real deck at 12 stimulus phases with phi at 2 kHz and 1 kHz at tt, slow and fast, and the zero deck at 70 C with its mismatch samples at each corner.

The rows of the model, its agreement with the transistors, the logic bench and the flow are not built yet. They stand, with every missed row, in signoff/pending.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, KLayout, Magic and Netgen, Python 3 with gdstk, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the real-part bench at the typical corner, which prints the count, the ideal count and the error:

```
make && signoff sim signoff/jinloq.toml real --corner tt
```

Draw the core and extract it, which the channel's benches then simulate:

```
make layout extract
```

Run the tests, which first install requirements.txt (NumPy, pytest and gdstk) into a virtual environment of their own in build/venv:

```
make test
```

`signoff run signoff/jinloq.toml` runs every bench at every corner of the specification and holds each figure to its row. Rows not met yet stand in signoff/pending with their best figure. `signoff run signoff/integrator.toml` (and switches.toml, source_sink.toml) checks one drawn block. `make signoff` runs all four, as CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the channel |
| rtl/ | conversion control, phase generator, d_cosim wrapper |
| benches/ | ngspice decks, the count readout (count.py), the step guard of the whole-channel decks at clock and phi edges (edge_guard.va), the robustness sweep (robustness.py, `make robustness`), the reset release sweep (release_sweep.py, `make release-sweep`), the settle deck with a large comparator offset (settle_offset.sp, run by hand), the IREF step decks that write the electrode's charge (electrode_real.sp and iref_step.sp, run by hand, read by electrode_charge.py), the range step and the short reset after an overload (range_step.sp and short_reset.sp, run by hand), the bias block's operating point from five starting states (startup_op.sp, run by hand), the operating point of source and sink with their output devices, branch headroom and decoupling (ranges_op.sp, run by hand) and the crossings record (crossings.py, `make crossings`) |
| sizing/ | gm/ID tables of the sg13_hv devices (generated by sizing/gmid.py) and a sizing script a block |
| layout/ | one layout script a block, the kit's layers and PCells (kit.py, pcell.py), the finger merge of the extraction (merge.py) and the layout pictures (picture.py) |
| signoff/ | the channel's configuration, the locked limits, the pending list, and a configuration a drawn block with their corners |
| tests/ | pytest tests, the Icarus test of the conversion control, and the layout fault's patch (tests/faults) |
| doc/ | design review, design failures, robustness and crossings records (generated), layout pictures (generated) |
