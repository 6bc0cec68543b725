.subckt bias avdd vss iref vcm vcmf vcmref dump iota isrc isnk gsrc gsnk

* NMOS REFERENCE MIRROR
* The units are long, because the source and sink full scales rest on these copies. The start-up
* aid below charges their gates and the 2 pF. Units of 2u/80u matched better still, but their
* currents settled in 70 to 85 us at ss, 3.6 V and 0 C as the aid's sizes moved by 10%.
xrcas iref ng vss rhigh w=0.5u l=100.9u b=9 $ 3 MOhm, 0.3 V holds the unit drains near 0.45 V
xmn0 n0 ng vss vss sg13_hv_nmos w=2u l=60u ng=1 $ gm/ID 6.9, a pair matches to 0.6%
xmn0c ng iref n0 vss sg13_hv_nmos w=3u l=4u ng=1 $ gm/ID 20, vgs below the unit's

* The reference gate node sits on 3 MOhm and five cascode gates, so steering edges kick it through
* their drains. The decoupling keeps it still.
xciref iref vss cap_cmim w=36.5u l=36.5u $ 2 pF

* START-UP AID
* The supply ramp lifts kick through its capacitor, and the follower charges iref until the sense
* copy sees the units conduct and pulls kick to vss. The follower's gate then sits about 1 V below
* its source. The aid fires once, on the supply ramp, so a reference current that arrives later
* starts without it.
xckick avdd kick cap_cmim w=10u l=10u $ 0.15 pF, with 0.11 pF the currents took 74 us at slow
xmkick avdd kick iref vss sg13_hv_nmos w=1u l=2u ng=1 $ iref within 5% of its final voltage as the ramp ends at slow
xmsense kick ng vss vss sg13_hv_nmos w=2u l=10u ng=1 $ six units' current, 1u/10u let iref overshoot at 3.6 V

* copy to the source reference
xmn1 n1 ng vss vss sg13_hv_nmos w=2u l=60u ng=1 $ unit
xmn1c isrc iref n1 vss sg13_hv_nmos w=3u l=4u ng=1 $ unit cascode

* copy to the integrator
* The OTA bias needs no matching, so its copy is the unit width at a fifth of the length,
* trimmed to 11.8u for the short-channel shift, rather than five fingers that slow start-up.
xmn2 n2 ng vss vss sg13_hv_nmos w=2u l=11.8u ng=1 $ 0.5 uA
xmn2c iota iref n2 vss sg13_hv_nmos w=15u l=4u ng=5 $ five unit cascode fingers

* copy to the source's branch-gate column
* That column sets an overdrive, so 10% here moves xmpout's voltage by about 40 mV. A small device
* without a cascode keeps the load on ng and iref low.
xmn5 gsrc ng vss vss sg13_hv_nmos w=0.5u l=12.9u ng=1 $ 100 nA, trimmed for the short-channel shift

* copy to the pmos mirror
xmn3 n3 ng vss vss sg13_hv_nmos w=2u l=60u ng=1 $ unit
xmn3c pg iref n3 vss sg13_hv_nmos w=3u l=4u ng=1 $ unit cascode

* copy to the dump follower
xmn4 n4 ng vss vss sg13_hv_nmos w=2u l=60u ng=1 $ unit
xmn4c fb iref n4 vss sg13_hv_nmos w=3u l=4u ng=1 $ unit cascode

* PMOS MIRROR
* Going from 3.3u/8u to 3.3u/16u took the sink full-scale sigma from 1.86% to 1.55% over the
* ranges samples at tt and moved the dump offset at slow by 0.1 mV. Twice the width as well
* gained only 0.03% more.
xmp0 pg pg avdd avdd sg13_hv_pmos w=3.3u l=16u ng=1 $ gm/ID 9.2, gm/gds near 12000 so no cascode
xmp1 isnk pg avdd avdd sg13_hv_pmos w=3.3u l=16u ng=1 $ unit, to the sink reference
xmp2 fa pg avdd avdd sg13_hv_pmos w=3.3u l=16u ng=1 $ unit, to the dump follower
xmp3 gsnk pg avdd avdd sg13_hv_pmos w=0.7u l=4u ng=1 $ 100 nA to the sink's branch-gate column, small for start-up

* COMMON-MODE DIVIDER
* Nothing that switches hangs on vcm, so the divider only has to hold its DC against the
* electrode bias (1 nA gives 2 mV) and settle fast. The comparator has its own tap below.
xrtop avdd vcm vss rhigh w=0.5u l=134.7u b=9 $ 4 MOhm, 0.38 uA at 3.3 V
xrbot vcm vss vss rhigh w=0.5u l=134.7u b=9 $ 4 MOhm
xcvcm vcm vss cap_cmim w=25.8u l=25.8u $ 1 pF, 0.5 mV in 72 us at slow with the vcmf and tap branches

* OTA REFERENCE FILTER
xrflt vcm vcmf vss rhigh w=0.5u l=100.9u b=9 $ 3 MOhm, 1.5 us, keeps the OTA's gate kicks off vcm
xcvcmf vcmf vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, small so vcmf trails vcm by little at start-up

* COMPARATOR REFERENCE
* The tap is fed from vcm, so a load on vcm moves the comparator's reference with it. It has no
* capacitor of its own, because every capacitor here is charged through the vcm divider at start-up
* and slows vcm. The comparator's 0.25 pF input filter and the resistor's substrate capacitance hold
* the tap. The followers still kick that filter by about 10 mV at each evaluation edge, and a longer
* resistor lets less of it reach vcm but settles the tap later.
xrref vcm vcmref vss rhigh w=0.5u l=202.4u b=9 $ 6 MOhm, vcm ripple 0.47 mV at fast, tap 80 us to 0.5 mV at ss, 3.6 V, 0 C

* DUMP FOLLOWER
* The follower pair returns its bias to a replica divider, not to vcm, because
* the two 100 nA copies differ by a few nA and vcm must carry no current.
xrreptop avdd mid vss rhigh w=0.5u l=134.7u b=9 $ 4 MOhm, as the vcm divider
xrrepbot mid vss vss rhigh w=0.5u l=134.7u b=9 $ 4 MOhm
xcmid mid vss cap_cmim w=25.8u l=25.8u $ 1 pF
xmna fa fa mid vss sg13_hv_nmos w=3u l=4u ng=1 $ gm/ID 20, matches the output nmos
xmpb fb fb mid mid sg13_hv_pmos w=6.4u l=4u ng=1 $ gm/ID 18, own well, matches the output pmos
xmnd avdd fa dump vss sg13_hv_nmos w=3u l=4u ng=1 $ sources the sink's spare current
xmpd vss fb dump dump sg13_hv_pmos w=6.4u l=4u ng=1 $ own well, sinks the source's spare current

* WIRE LOADS
cwire_iref iref vss 20f

.ends
