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
| channel | spice/channel.spice | the blocks wired, the logic in d_cosim (Icarus) behind kit buffers |

## Results

Every figure below comes from the schematic (no block is drawn yet), with the logic from its RTL in d_cosim, in the whole signoff run of this build on a clean clone, which took 6050 s on 8 cores. Whole-channel rows are at N = 256 with phi at 2 kHz, and the zero rows at 70 C.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| real_error, 50 nA in phase, 100 nA range (%FS) | 4 | 0.22 (count 58, corrected 56.34, ideal 57.65) | 0.22 (count 58, corrected 56.37) | 2.67 (count 62, corrected 61.94) |
| conversion_typical (%FS) | 4 | 0.22 | | |
| quadrature_error, 5 nA, 10 nA range (%FS) | 4 | 0.25 (count -58, corrected -59.66, ideal -57.59) | 0.25 (count -58, corrected -57.95) | 0.98 (count -56, corrected -55.78) |
| zero_offset, raw count (%FS) | 2 | 0 (count 0, corrected -0.02) | 0 (count 0, corrected 2.04) | 0 (count 0, corrected -0.10) |
| zero_sigma, 20 samples at tt (%FS) | 1.5 | no figure, 3 of 20 samples stop (the 17 others give 0.56) | | |
| range_ratio | 9.7 to 10.3 | 10.000 | 10.000 | 10.000 |
| range_ratio_mismatch, 20 samples at tt | 9.7 to 10.3 | 9.844 to 10.107 | | |
| ce_excursion, 100 nA, phi edges on the current peaks (mV) | 20 | 11.9 | 8.5 | 14.6 |
| phase_margin, lowest of three electrode cases (deg) | 55 | 76.8 | 77.2 | 76.2 |
| startup (us) | 100 | 65.8 | 84.1 | 50.0 |
| supply_current, iref included (uA) | 12 | 5.74 | | |
| dead_time_min and dead_time_max, both rails at both ends (ns) | 10 to 30 | 16.1 to 19.6 | 20.6 to 25.8 | 12.4 to 14.7 |
| comparator_delay, both rails at both ends (ns) | 300 | 11.8 to 16.4 | 12.2 to 17.5 | 11.9 to 16.2 |

Other figures:
- The OTA gm is 36.4, 39.7 and 31.6 uS and its operating point lies within 0.7 mV of vcmf (stability bench).
- The vcm excursion is 5.8, 3.3 and 8.7 mV and the dump sits up to 59, 42 and 73 mV from vcm at tt, slow and fast (excursion bench), so the tt and fast figures are over the plan's 50 mV.
- The ranges bench gives full scales of 99.94 nA (source) and 99.78 nA (sink) at tt.
- A whole-channel run takes 23 to 25 minutes of one core with eight runs side by side, and the specification rows of the whole signoff run 6039 s on 8 cores (6093 s in an earlier run of the same decks).

The rows of the model, its agreement with the transistors, the logic bench and the flow are not built yet. They stand, with every missed row, in signoff/pending.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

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
| benches/ | ngspice decks, the count readout (count.py) and the step guard of the whole-channel decks at clock and phi edges (edge_guard.va) |
| sizing/ | gm/ID tables of the sg13_hv devices (generated by sizing/gmid.py) and a sizing script a block |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest tests and the Icarus test of the conversion control |
| doc/ | design review, design failures |
