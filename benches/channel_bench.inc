* WHOLE-CHANNEL BENCH
* Shared by the conversion decks, which set the electrode, stimulus and range parameters first.
* Edge k of clk rises at tedge + k*period. rst_n rises before edge 5, the logic's two release flip-flops
* free the loop at edge 6, the 32 settle cycles end at edge 38, and the window runs for 256 cycles from the
* rising phi edge at edge first_edge + phi_lag, which the deck sets. phi runs from the start, so phi_lag
* places the reset release in the phi period.
* A deck may redefine range_from, range_edge and pulse_edge after this file, since ngspice takes the last
* definition of a parameter. The range pin then moves from range_from to range_bit half a cycle after edge
* range_edge, and a 200 ns rst_n pulse ends 10 ns before edge pulse_edge. The defaults do neither.

.param period=3.90625u tedge=1u
.param window=256 first_edge=39 phi_delay=10n
.param window_edge={first_edge + phi_lag}
.param phi_first={window_edge - 64*floor(window_edge/64)} $ first phi edge, in cycles
.param phi_start={dvdd*(floor(window_edge/64) - 2*floor(window_edge/128))} $ phi at the start
.param tstart={tedge + window_edge*period + phi_delay}
.param tend={tstart + window*period}
.param tstop={tend + 2*period}
.param omega={2*3.141592653589793*256k/128}

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref {iref_na*1n}
ciref iref 0 1p

* CLOCKS AND CONTROLS
* Each comes through 1 kOhm with 5 ns edges. phi moves 10 ns after the clock edge, as from a stimulus generator.
vclk clk_source 0 pulse(0 {dvdd} {tedge} 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
vphi phi_source 0 pulse({phi_start} {dvdd - phi_start} {tedge + phi_first*period + phi_delay} 5n 5n {64*period-5n} {128*period})
rphi phi_source phi 1k

* ngspice can land on a clock corner through an XSPICE temporary breakpoint without marking it as a
* breakpoint, and the pulse source then schedules no further corner. The next step leaps the 5 ns
* ramp, Newton diverges, and the retries start from the diverged iterate of the PSP devices, so the
* run stops with a time step too small. The guards bound the step to 0.5 ns for 20 ns after every
* clock and phi edge, which covers the logic outputs and the steering that follow the edge.
nguard_clk clk edge_guard_clk
nguard_phi phi edge_guard_phi
.model edge_guard_clk edge_guard first={tedge} spacing={period/2} after=20n step=0.5n
.model edge_guard_phi edge_guard first={tedge + phi_first*period + phi_delay} spacing={64*period} after=20n step=0.5n

.param range_from={range_bit} range_edge=0 pulse_edge=1e6
.param trange={tedge + (range_edge + 0.5)*period} tpulse={tedge + pulse_edge*period}
vrst rst_source 0 pwl(0 0 {tedge + 4.5*period} 0 {tedge + 4.5*period + 5n} {dvdd}
+ {tpulse - 215n} {dvdd} {tpulse - 210n} 0 {tpulse - 15n} 0 {tpulse - 10n} {dvdd})
rrst rst_source rst_n 1k
vrange range_source 0 pwl(0 {range_from*dvdd} {trange} {range_from*dvdd} {trange + 5n} {range_bit*dvdd})
rrange range_source range 1k
vnsel nsel_source 0 0
rnsel2 nsel_source nsel2 1k
rnsel1 nsel_source nsel1 1k
rnsel0 nsel_source nsel0 1k

* ELECTRODE
* The working electrode follows vcm from a sensing source and returns its current to vss.
bwe we 0 v = v(vcm) + {amp_mv*1m} * sin({omega}*(time - {tstart}) + {lead_deg}*3.141592653589793/180)
rseries we membrane {rs}
rmembrane membrane ce {rm}
cmembrane membrane ce {cm}

* CHANNEL
xchannel avdd dvdd 0 iref ce vcm clk phi rst_n range nsel2 nsel1 nsel0 done
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 channel
