* ts_ccii: class-A CCII+, super source follower y to x, x current copied to z

* Follower with its bias. d (M1 drain) and a (M2 gate) are one node in use and are
* split only by the loop-gain bench. Ratioed devices are built from repeated unit
* instances so that the half-size replica in ts_vcm is an exact copy of one unit.
.subckt ts_ccii_follower avdd avss en y x a d bias pcas nb

* enable
XMinp enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMinn enb en avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMoffb bias en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, only leakage matters
XMoffc pcas en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, opens every cascode so x and z float
XMoffn nb enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, only leakage matters

* bias, 10 uA sunk from the pin at code 16
XMb bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the p mirror, 5 uA
XMbb bias bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
XMbn nb bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.1 uA into the n diode
XMbnb nb bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit
XMnd nb nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n diode, long for matching the sinks
XMndb nb nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XMnc pcas nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ current for the cascode bias
XMncb pcas nb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XMpc pcas pcas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode for the cascode gate
XMpcb pcas pcas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second unit

* follower
* M1 sits in its own p-well (deep n-well) with the body at x. This removes the body
* effect, so x stays about 0.25 V higher at slow and the y-to-x gain is near 1.
XMpa pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ about 2 uA unit, M1 bias; long, so it keeps its output resistance on 0.3 V
XMpab pa bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ second unit
XMpac d pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, narrow: its Vsg lifts pa, so it keeps 0.15 V under M2's Vsg at fast and 125 C
XMpacb d pcas pa avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XM1 d y x x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low vgs, x must stay above 0.1 V at slow
XM1b d y x x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
XM2 s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt device, 15 uA standing, swings 7 to 23 uA
XM2b s2 a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XM2c x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ cascode, holds M2 at the drain voltage of Mz; wide for a low Vsg, as Mzc
XM2cb x pcas s2 avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ second unit
XMs x nb avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10.5 uA unit sink, long for high ro at x
XMsb x nb avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit
XCc a x sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ small, the gates on a set the crossover, and more Cc lowers it into the lead's doublet

* lead for the z copy
* The current charging the gates on a is drawn through M1, so M2 and hence z miss it and
* z lags x. Current into Cl passes through M2 and cancels that lag at 1 MHz. Its size
* assumes the 20 kOhm Rx. Cl is AC only and is not repeated in the replica.
XRl x xl avss sky130_fd_pr__res_high_po w=0.35 l=35 $ about 36 kOhm, keeps Cl off x near the loop crossover
XCl xl avss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ about 160 fF, centers the y-to-z lag over the corners
.ends

.subckt ts_ccii avdd avss en y x z bias
Xf avdd avss en y x a a bias pcas nb ts_ccii_follower

* z output
* Mz copies M2 (standing bias plus Ix). The standing part is taken back out by copies
* of the M1 bias (Mpz) and of the x sink (Ms2). The cascode Mszc is driven from y with
* the current density of M1, so Ms2 sees the same drain voltage as Ms at x.
XMz sz a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches M2
XMzb sz a avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches M2b
XMzc z pcas sz avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matches M2c; wide, so it keeps room at the top of the zn swing at 1.62 V
XMzcb z pcas sz avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matches M2cb
XMpz pz bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matches Mpa
XMpzb pz bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matches Mpab
XMpzc z pcas pz avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Mpac
XMpzcb z pcas pz avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Mpacb
XMszc z y sn sn sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 $ deep n-well like M1, eight 8 um fingers: M1's current density, so sn sits at x
XMs2 sn nb avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches Ms
XMs2b sn nb avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches Msb
.ends
