* ts_vcm: vcm = avdd/2 with a low-impedance buffer, and the xref replica of the conveyor follower

* Buffer core. fb (amplifier input), d (follower drain) and rd (replica follower drain) are
* tied to vcm, d1 and ra in ts_vcm and split only by the stability bench.
.subckt ts_vcm_core avdd avss en bias vcm xref fb d d1 rd ra

* enable
XMinp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMinn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* divider, about 5 uA
XMdt dt enb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, on-resistance near that of Mdb
XRdt dt mid avss sky130_fd_pr__res_high_po w=0.35 l=190 $ 180 kOhm
XRdb mid db avss sky130_fd_pr__res_high_po w=0.35 l=190 $ 180 kOhm
XMdb db en avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch

* replica, biased by the 5 uA from the pin; its pcas and nb bias the buffer too
Xrep avdd avss en vcm xref ra rd bias pcas nb ts_vcm_replica

* DC amplifier, sets the follower gate g so that vcm equals mid
XMt tail nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nb unit, about 1 uA
XMi1 o1 mid tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the tail needs room at 0.81 V input
XMi2 g fb tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Mi1
XMl1 o1 o1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMl2 g o1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Ml1
XCg g avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ outer loop pole, about 0.9 MHz crossover

* output follower, the conveyor follower again
XMpa pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA, low gm for a small Cc
XMpac d1 pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XM1 d g vcm vcm sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ deep n-well, body at vcm
XM2 s2 d1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for gm, covers the 10 uA of load current
XM2c vcm pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, cut by pcas when disabled
XMs vcm nb avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 14 uA sink
XCc d1 vcm sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ Miller compensation against the 2.4 pF on vcm
.ends

.subckt ts_vcm avdd avss en bias vcm xref
Xcore avdd avss en bias vcm xref vcm d1 d1 ra ra ts_vcm_core
.ends

* Replica of ts_ccii_follower. Every device on the y-to-x path is one unit of the pair
* that the conveyor repeats, so both followers run at the same current density and show
* the same offset. The sink is larger than one unit to carry the full Rx current of the
* conveyor. M2 and M2c are a full pair, which lowers the output resistance seen by Rx.
* The M2 density does not set the x level.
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
XMpa pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMpa
XMpac d pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMpac
XM1 d y x x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of XM1
XM2 s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XM2
XM2b s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, more gm for a lower rout
XM2c x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XM2c
XM2cb x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XMs x nb avss avss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 13 uA, M2 keeps 10 uA against the 8 uA of Rx
XCc a x sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ Miller compensation, 60 degrees with 20 kOhm on x
.ends
