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
| bias | spice/bias.spice | iref mirrors for the OTA and the source and sink references, vcm divider, filtered vcm, dump follower |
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

## Results

Every figure below comes from the schematic (no block is drawn yet), with the logic from its RTL in d_cosim, in the whole CI run (`.ci/run`) of build 0e7002a on a clean clone with an empty HOME. It took 1131 s on 8 cores (8963 CPU-s by /usr/bin/time -v) and ended SIGNOFF OPEN, with every transistor row met and the model and logic rows pending. Whole-channel rows are at N = 256 with phi at 2 kHz, and the zero rows at 70 C with the reset released at the worst phase of the release sweep.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| real_error, 50 nA in phase, 100 nA range (%FS) | 4 | 0.22 (count 58, corrected 57.08, ideal 57.65) | 0.22 (count 58, corrected 58.15) | 1.01 (count 56, corrected 57.22) |
| conversion_typical (%FS) | 4 | 0.22 | | |
| quadrature_error, 5 nA, 10 nA range (%FS) | 4 | 0.25 (count -58, corrected -57.50, ideal -57.59) | 1.48 (count -60, corrected -57.93) | 0.98 (count -56, corrected -57.59) |
| zero_offset, raw count (%FS) | 2 | 1.23 (count -2, corrected -0.34) | 1.23 (count 2, corrected 0.12) | 0 (count 0, corrected -0.04) |
| zero_sigma, 20 samples at tt (%FS) | 1.5 | 0.082 (corrected offsets -0.24 to 0.11) | | |
| range_ratio | 9.7 to 10.3 | 10.000 | 10.000 | 10.000 |
| range_ratio_mismatch, 20 samples at tt | 9.7 to 10.3 | 9.879 to 10.116 | | |
| ce_excursion, 100 nA, phi edges on the current peaks (mV) | 20 | 9.78 | 7.04 | 13.54 |
| vcm_ripple, 1 nA drawn from vcm (mV) | 0.5 | 0.074 | 0.060 | 0.097 |
| vcm_dc (mV) | -20 to 20 | -2.20 | -2.92 | -1.49 |
| phase_margin, lowest of three electrode cases (deg) | 55 | 80.1 | 79.7 | 80.0 |
| startup, bias currents within 1% and references within 0.5 mV (us) | 100 | 73.6 | 92.2 | 57.9 |
| supply_current, iref included (uA) | 12 | 5.78 | | |
| dead_time_min and dead_time_max, both rails at both ends (ns) | 10 to 30 | 16.1 to 19.6 | 20.6 to 25.8 | 12.4 to 14.7 |
| comparator_delay, both rails at both ends (ns) | 300 | 12.0 to 16.7 | 12.6 to 17.9 | 12.1 to 16.4 |

The stretch row for the zero count (0.5 %FS) is missed at tt and slow, where the raw count is -2 and 2. The count moves in steps of 2 (1.23 %FS), so only a raw count of 0 meets it.

Other figures:
- A whole real run takes 272 CPU-s at slow by ngspice's analysis time (signoff sim of build c7faf43, alone on the machine), against 300, and 258, 275 and 286 CPU-s at slow, tt and fast in the CI run above, with eight runs side by side. doc/design_review.rst (X1) gives where a clock cycle's time goes and a projection of CI with the extracted core, the agreement bench and the planted faults (about 28 minutes on 8 cores).
- Against the full scales of the ranges bench at each corner, the corrected real counts sit 0.58, 0.46 and 0.49 counts from N (2/pi) A cos(theta) / I_FS at tt, slow and fast, and the quadrature counts 0.10, 0.30 and 0.06 counts.
- The quadrature deck at tt and the zero deck at tt and 70 C give the same corrected counts within 0.01 with chgtol 1e-16 and reltol 3e-5 as with CI's settings (-57.502 and -0.348, hand runs of signoff sim on build c0cf4ec). The real deck's corrected counts moved by under 0.001 between trtol 3 and 7.
- The dump sits up to 34.9, 32.9 and 39.6 mV from vcm at tt, slow and fast (excursion bench), within the plan's 50 mV. The bias block draws 1.29, 0.93 and 1.87 uA (ranges bench), over the plan's 1.5 uA at fast.
- The source and sink full scales are 99.94 and 100.02 nA at tt (ranges bench). Over the 20 ranges samples at tt their sigma is 0.90% and 1.87% on the 100 nA range and 1.24% and 2.18% on the 10 nA range, against the 1% aim.
- The zero deck at tt with the reset release stepped through one phi period in 16 steps reads raw counts of 0 or plus or minus 2 and corrected counts of -0.343 to 0.279 (doc/release_sweep.md, build a18cb09, before the steering change of X1). The zero bench runs at the worst of these phases.
- With a comparator offset of about 15 charge steps and 9 nA in quadrature on the 10 nA range, the channel reads -2 at slow against an ideal of 0.07 (benches/settle_offset.sp, hand run at slow, schematic, before the steering change of X1).
- With IREF and the readout's full scale at 105 nA the real deck at tt reads 55.83 corrected, 1.25 counts below the 100 nA run, where the 5% step explains 2.75 (hand decks electrode_real and iref_step, signoff sim of build 0e7002a at tt, schematic, 260 CPU-s each by /usr/bin/time). The loop's charge accounting holds to 0.08 count. The rest is the electrode's charge, which ce's 1.3 mV or -3.3 mV offset during each packet moves by about one count with the decision pattern (benches/electrode_charge.py). This is listed as pending.
- Each block's bench meets its row at five crossings of process, supply, temperature and passives (doc/crossings.md, build c7faf43).
- make robustness ran all 111 of its planned whole-channel runs on build c0cf4ec, 64 cycles into the window, at tt, slow and fast, and every one reached its end, in 11035 CPU-s (doc/robustness.md).

The rows of the model, its agreement with the transistors, the logic bench and the flow are not built yet. They stand, with every missed row, in signoff/pending.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the real-part bench at the typical corner, which prints the count, the ideal count and the error:

```
make && signoff sim signoff/jinloq.toml real --corner tt
```

Run the tests:

```
make test
```

`signoff run signoff/jinloq.toml` runs every bench at every corner of the specification and holds each figure to its row. Rows not met yet stand in signoff/pending with their best figure.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the channel |
| rtl/ | conversion control, phase generator, d_cosim wrapper |
| benches/ | ngspice decks, the count readout (count.py), the step guard of the whole-channel decks at clock and phi edges (edge_guard.va), the robustness sweep (robustness.py, `make robustness`), the reset release sweep (release_sweep.py, `make release-sweep`), the settle deck with a large comparator offset (settle_offset.sp, run by hand), the IREF step decks that write the electrode's charge (electrode_real.sp and iref_step.sp, run by hand, read by electrode_charge.py), the range step and the short reset after an overload (range_step.sp and short_reset.sp, run by hand), the bias block's operating point from five starting states (startup_op.sp, run by hand) and the crossings record (crossings.py, `make crossings`) |
| sizing/ | gm/ID tables of the sg13_hv devices (generated by sizing/gmid.py) and a sizing script a block |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest tests and the Icarus test of the conversion control |
| doc/ | design review, design failures, robustness and crossings records (generated) |
