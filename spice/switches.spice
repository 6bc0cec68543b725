.subckt switches avdd dvdd vss x out ca cb phi1 phi2 rst

* PHASE LATCH
* phi1 sets and phi2 resets one latch, so the bridge phases share an up-shifter
* and hold their state while the logic has both phases low.
xnla p2 phi1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  ; beats xpla with 1.08 V on its gate at ss, 3.6 V
xnlb p1 phi2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  ; as xnla
xpla p1 p2 avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1  ; weak, long for low contention
xplb p2 p1 avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1  ; as xpla

* PHASE 1 DRIVER
xpi1 enb1 p1 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1  ; fast rise of enb1 for a fast turn-off
xni1 enb1 p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpu1 r1 enb1 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1  ; series with xr1, its ron is small beside it
xr1 r1 g1 vss rppd w=0.5u l=19u b=4  ; 50 kOhm, 17 ns turn-on at tt with xcr1
xpd1 g1 enb1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1  ; discharges xcr1 in a few ns
xcr1 g1 vss cap_cmim w=11.5u l=11.5u  ; 200 fF ramp capacitor

* PHASE 2 DRIVER
xpi2 enb2 p2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
xni2 enb2 p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpu2 r2 enb2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
xr2 r2 g2 vss rppd w=0.5u l=19u b=4
xpd2 g2 enb2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xcr2 g2 vss cap_cmim w=11.5u l=11.5u

* RESET SHIFTER AND DRIVER
xpri rstb rst dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1  ; dvdd inverter for the shifter's other side
xnri rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xnra qrb rst vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xnrb qr rstb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpra qr qrb avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1
xprb qrb qr avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1
xpi3 enbr qr avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xni3 enbr qr vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpo3 gr enbr avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
xno3 gr enbr vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* H-BRIDGE AND RESET SWITCHES
* Every switch has half-size dummies on both sides, driven by its own enb.
xs1a x g1 ca vss sg13_hv_nmos w=2u l=0.45u ng=1  ; ron a few kOhm at 2.7 V, vcm 1.35 V
xd1ax x enb1 x vss sg13_hv_nmos w=1u l=0.45u ng=1
xd1ac ca enb1 ca vss sg13_hv_nmos w=1u l=0.45u ng=1
xs1b cb g1 out vss sg13_hv_nmos w=2u l=0.45u ng=1
xd1bc cb enb1 cb vss sg13_hv_nmos w=1u l=0.45u ng=1
xd1bo out enb1 out vss sg13_hv_nmos w=1u l=0.45u ng=1
xs2a x g2 cb vss sg13_hv_nmos w=2u l=0.45u ng=1
xd2ax x enb2 x vss sg13_hv_nmos w=1u l=0.45u ng=1
xd2ac cb enb2 cb vss sg13_hv_nmos w=1u l=0.45u ng=1
xs2b ca g2 out vss sg13_hv_nmos w=2u l=0.45u ng=1
xd2bc ca enb2 ca vss sg13_hv_nmos w=1u l=0.45u ng=1
xd2bo out enb2 out vss sg13_hv_nmos w=1u l=0.45u ng=1
xsr ca gr cb vss sg13_hv_nmos w=2u l=0.45u ng=1  ; shorts the 20 pF in about 100 ns
xdra ca enbr ca vss sg13_hv_nmos w=1u l=0.45u ng=1
xdrb cb enbr cb vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends
