.subckt comparator avdd dvdd vss in ref clk below

* CLOCK INVERTER ON DVDD
xclkinv_n clkb_lv clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ 10 uA at dvdd 1.08 V, slow
xclkinv_p clkb_lv clk dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 $ 5.4 uA at dvdd 1.08 V, slow

* CLOCK UP-SHIFTER
xshift_n1 upb clk vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 31 uA at dvdd 1.08 V, slow, overpowers shift_p1
xshift_n2 up clkb_lv vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ matched to shift_n1
xshift_p1 upb up avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 $ L=2u, 3.5 uA at vgs 2 V, fast
xshift_p2 up upb avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 $ matched to shift_p1

* EVALUATE DRIVER
xevaldrv_n eval up vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ drives tail and four precharge gates
xevaldrv_p eval up avdd avdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ rising edge starts evaluation

* INPUT FILTERS
* Equal on both inputs, so the followers' own gate kicks reach the integrator output and the
* reference tap slowly and cancel in the decision.
xrfilter_in in in_filtered vss rhigh w=0.5u l=67.3u b=1 $ 400 kOhm, slower than the OTA recovers
xcfilter_in in_filtered vss cap_cmim w=12.9u l=12.9u $ 0.25 pF, holds the follower kick to about 30 mV
xrfilter_ref ref ref_filtered vss rhigh w=0.5u l=67.3u b=1 $ matched to rfilter_in
xcfilter_ref ref_filtered vss cap_cmim w=12.9u l=12.9u $ matched to cfilter_in

* INPUT FOLLOWERS
* The pair's gate charge moves by about 33 fC at each clock edge. The followers supply it, because
* a 4 MOhm reference tap took 3 to 4 us to recover and sat 7 to 13 mV above vcm at the decision.
xfollow_in vss in_filtered in_shifted in_shifted sg13_hv_pmos w=4u l=4u ng=1 $ 16 um2, adds 1.6 mV to the offset sigma
xfollow_ref vss ref_filtered ref_shifted ref_shifted sg13_hv_pmos w=4u l=4u ng=1 $ matched to follow_in, own well
xbias_in avdd in_shifted vss rhigh w=0.5u l=192.6u b=13 $ 8 MOhm, 58 nA at slow, 207 nA at fast
xbias_ref avdd ref_shifted vss rhigh w=0.5u l=192.6u b=13 $ matched to bias_in

* The follower's n-well and the route to the pair load each shifted node. Without the load, the
* comparator testbench at fast, dvdd 1.32 V and avdd 2.7 V stopped with a time step too small at
* the first evaluation edge.
cwire_in_shifted in_shifted vss 10f $ n-well and route, about 50 um
cwire_ref_shifted ref_shifted vss 10f $ as cwire_in_shifted

* STRONGARM
xtail tail eval vss vss sg13_hv_nmos w=0.4u l=8u ng=1 $ 5 uA at slow, sets the pair near gm/ID 11
xin_p sidea in_shifted tail vss sg13_hv_nmos w=4u l=2u ng=1 $ 8 um2, offset sigma 3.5 mV
xin_n sideb ref_shifted tail vss sg13_hv_nmos w=4u l=2u ng=1 $ matched to in_p
xlatch_na outa outb sidea vss sg13_hv_nmos w=1u l=1u ng=1 $ regeneration, tau under 1 ns at slow
xlatch_nb outb outa sideb vss sg13_hv_nmos w=1u l=1u ng=1 $ matched to latch_na
xlatch_pa outa outb avdd avdd sg13_hv_pmos w=1u l=1u ng=1 $ tau 1.2 ns at slow, L=1u for mismatch
xlatch_pb outb outa avdd avdd sg13_hv_pmos w=1u l=1u ng=1 $ matched to latch_pa
xpre_oa outa eval avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ restores 20 fF in 2 ns at slow
xpre_ob outb eval avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ matched to pre_oa
xpre_sa sidea eval avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ clears memory of the last decision
xpre_sb sideb eval avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ matched to pre_sa

* OUTPUT INVERTERS
xbufa_n seta outa vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ equal loads on outa and outb
xbufa_p seta outa avdd avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 $ weak pull-up, trips below avdd/2
xbufb_n setb outb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ matched to bufa_n
xbufb_p setb outb avdd avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 $ matched to bufa_p

* SR LATCH
xsr_na1 lessb seta vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr_na2 lessb more vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr_pa1 sr_a seta avdd avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ series pair, twice the width
xsr_pa2 lessb more sr_a avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ series pair
xsr_nb1 more setb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr_nb2 more lessb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr_pb1 sr_b setb avdd avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ series pair
xsr_pb2 more lessb sr_b avdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ series pair

* DOWN-SHIFTER TO DVDD
xdown_n below more vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ gate at avdd, strong pull-down
xdown_p below more dvdd dvdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 8 uA at dvdd 1.08 V, 3 ns into 20 fF
cwire_below below vss 10f $ route to the logic, about 100 um

.ends
