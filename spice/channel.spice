* CHANNEL
* One Jinloq channel: five analog blocks, the kit-cell phase generator and the conversion logic.
* The deck defines the d_cosim model conversion_logic, because its path to the compiled RTL is the project's.
.subckt channel avdd dvdd vss iref ce vcm clk phi rst_n range nsel2 nsel1 nsel0 done
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0

* ANALOG BLOCKS
xbias avdd vss iref vcm vcmf vcmref dump iota isrc isnk gsrc gsnk bias
xintegrator avdd vss ce out ca cb vcmf iota integrator
xswitches avdd dvdd vss ce out ca cb phi1 phi2 reset_int switches
xcomparator avdd dvdd vss out vcmref clk below comparator
xsource_sink avdd dvdd vss ce dump isrc isnk gsrc gsnk up dn rng source_sink

* ESTIMATED WIRE LOADS
cwire_ce ce vss 40f
cwire_out out vss 30f
cwire_vcm vcm vss 20f
cwire_dump dump vss 30f
cwire_vcmref vcmref vss 30f $ tap to the comparator, about 150 um

* PHASES
xphase dvdd vss phi phi1 phi2 phase_gen

* LOGIC
* d_cosim lists its vector ports most significant bit first.
abridge_in [below nsel2 nsel1 nsel0 range rst_n phi clk]
+ [d_below d_nsel2 d_nsel1 d_nsel0 d_range d_rst_n d_phi d_clk] logic_in
acontrol [d_below d_nsel2 d_nsel1 d_nsel0 d_range d_rst_n d_phi d_clk]
+ [d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_done d_rng d_dn d_up d_reset_int] conversion_logic
abridge_out [d_reset_int d_up d_dn d_rng d_done d_count13 d_count12 d_count11 d_count10 d_count9
+ d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [reset_int_a up_a dn_a rng_a done count13 count12 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0] logic_out
* One threshold, as a CMOS input has. Between two thresholds the bridge gives an unknown state, and
* Icarus takes 0 to x and x to 1 as two rising edges, so the logic would run at twice the clock.
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=0.5n fall_delay=0.5n
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n

* The reset switch also closes straight from rst_n, so C_int is shorted whenever rst_n is low,
* before the logic has seen a clock edge and at the operating point.
xreset_gate reset_int reset_int_a rst_n dvdd vss sg13g2_nand2b_1

* LOGIC OUTPUT DRIVE
* A resistor stands in for the output stage of the logic's cells, because a buffer cell here
* costs four devices at every Newton iteration.
rdrive_up up_a up 3k $ above sg13g2_buf_1 pulling up at dvdd 1.08 V, slow (2.6 kOhm)
rdrive_dn dn_a dn 3k $ as rdrive_up
rdrive_rng rng_a rng 3k $ as rdrive_up
.ends
