* ts_vcm: vcm = avdd/2 with a low-impedance buffer, and the xref replica of the conveyor follower

* Buffer core. fb (amplifier input), d (follower drain) and rd (replica follower drain) are
* tied to vcm, d1 and ra in ts_vcm and split only by the stability bench.
.subckt ts_vcm_core avdd avss en bias vcm xref fb d d1 rd ra

* enable
XMinp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMinn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* divider, about 1 uA
XMdt dt enb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, on-resistance near that of Mdb
XRdt dt mid avss sky130_fd_pr__res_high_po w=0.35 l=950 $ 900 kOhm
XRdb mid db avss sky130_fd_pr__res_high_po w=0.35 l=950 $ 900 kOhm
XMdb db en avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch

* replica, biased by the 5 uA from the pin; its pcas and nb bias the buffer too
Xrep avdd avss en vcm xref ra rd bias pcas nb ts_vcm_replica

* DC amplifier, sets the follower gate g so that vcm equals mid
XMt tail nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nb unit, about 1 uA
XMi1 o1 mid tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the tail needs room at 0.81 V input
XMi2 g fb tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Mi1
XMl1 o1 o1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMl2 g o1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Ml1
XCg g avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ outer loop near 2 MHz, a quarter of the inner loop's crossover

* output follower, the conveyor follower again
XMpa pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 2.3 uA, M1's gm sets the inner crossover with Cc
XMpac d1 pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode
XM1 d g vcm vcm sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ deep n-well, body at vcm
XM2 s2 d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm for the 2 pF on vcm, wider only loads d1 more
XM2c vcm pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode, cut by pcas when disabled
XMs vcm nb avss avss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 28 uA, sets M2's current and gm

* compensation, with about 2 pF of bridge, switches and servo on vcm
XRn d1 dn avss sky130_fd_pr__res_high_po w=1.41 l=30 $ nulling resistor, moves the zero into the left half-plane
XCc dn vcm sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ inner loop near 9 MHz
.ends

.subckt ts_vcm avdd avss en bias vcm xref
Xcore avdd avss en bias vcm xref vcm d1 d1 ra ra ts_vcm_core
.ends

* Replica of ts_ccii_follower. The input device, its bias and cascode are one unit of the
* pair that the conveyor repeats, so both followers run at the same current density and
* show the same offset. The M2 density does not set the x level, so M2 and M2c are four
* units wide for gm, which the 1.3 pF of Rx switches on xref needs.
.subckt ts_vcm_replica avdd avss en y x a d bias pcas nb

* enable
XMinp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMinn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMoffb bias en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffc pcas en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, opens every cascode
XMoffn nb enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* bias, 5 uA sunk from the pin
XMb bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of XMb
XMbn nb bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of XMbn
XMnd nb nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of XMnd
XMnc pcas nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of XMnc
XMpc pcas pcas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of XMpc

* follower, M1 in deep n-well with the body at x
XMpa pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ one unit of XMpa
XMpac d pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of XMpac
XM1 d y x x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of XM1
XM2 s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ shunt device
XM2b s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second half
XM2c x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
XM2cb x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second half

* sink, its gate following a above about 0.7 MHz, so that it pushes while M2 pulls (class AB)
XMs x sg avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 17.5 uA, M2 keeps 15 uA against the 8 uA of Rx
XCab a sg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XRab sg nb avss sky130_fd_pr__res_high_po w=0.35 l=400 $ 380 kOhm, DC bias from nb

* compensation against the Rx switches on xref
XRn a an avss sky130_fd_pr__res_high_po w=1.41 l=18 $ nulling resistor
XCc an x sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ near 20 MHz
.ends
