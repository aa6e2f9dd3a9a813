* ts_bridge: Wien network with switched res_high_po (H) and res_generic_po (G) resistor sets
.subckt ts_bridge avdd avss zn y x vcm xref sel

* select drivers, sel low selects H
* each output drives about 1 pF of switch gates, a few ns edges are plenty
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cs and Cp, 2.4 pF each
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49

* H set: 20 kOhm units at 27 C, Rz 5, Rp 4, Rx 1
* Rz of five units keeps the small-signal loop gain at 1.24 or more at code 0 and fast, where four gave 1.11
* w=1.41 keeps the units matched, l sets 20 kOhm with the head resistance included
XRZH1 zn zh1 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRZH2 zh1 zh2 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRZH3 zh2 zh3 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRZH4 zh3 zh4 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRZH5 zh4 zh_end avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRPH1 y ph1 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRPH2 ph1 ph2 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRPH3 ph2 ph3 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRPH4 ph3 ph_end avss sky130_fd_pr__res_high_po w=1.41 l=85.63
XRXH1 x xh_end avss sky130_fd_pr__res_high_po w=1.41 l=85.63

* G set: the same units in res_generic_po, equal to H at 27 C and tt
* A unit is four 0.575 x 53.84 um pieces in series, 124 um2 of poly like an H unit, so that both
* networks carry the same body capacitance on the same nodes. A unit of 1 um width would carry
* three times H's and make rho 4.6 % off the resistors' own ratio. The kit's model has no head.
XRZG1A zn rzg1_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG1B rzg1_1 rzg1_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG1C rzg1_2 rzg1_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG1D rzg1_3 zg1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG2A zg1 rzg2_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG2B rzg2_1 rzg2_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG2C rzg2_2 rzg2_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG2D rzg2_3 zg2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG3A zg2 rzg3_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG3B rzg3_1 rzg3_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG3C rzg3_2 rzg3_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG3D rzg3_3 zg3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG4A zg3 rzg4_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG4B rzg4_1 rzg4_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG4C rzg4_2 rzg4_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG4D rzg4_3 zg4 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG5A zg4 rzg5_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG5B rzg5_1 rzg5_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG5C rzg5_2 rzg5_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRZG5D rzg5_3 zg_end sky130_fd_pr__res_generic_po w=0.575 l=53.84

XRPG1A y rpg1_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG1B rpg1_1 rpg1_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG1C rpg1_2 rpg1_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG1D rpg1_3 pg1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG2A pg1 rpg2_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG2B rpg2_1 rpg2_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG2C rpg2_2 rpg2_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG2D rpg2_3 pg2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG3A pg2 rpg3_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG3B rpg3_1 rpg3_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG3C rpg3_2 rpg3_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG3D rpg3_3 pg3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG4A pg3 rpg4_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG4B rpg4_1 rpg4_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG4C rpg4_2 rpg4_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRPG4D rpg4_3 pg_end sky130_fd_pr__res_generic_po w=0.575 l=53.84

XRXG1A x rxg1_1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRXG1B rxg1_1 rxg1_2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRXG1C rxg1_2 rxg1_3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XRXG1D rxg1_3 xg_end sky130_fd_pr__res_generic_po w=0.575 l=53.84

* Switch bodies are tied to their vcm or xref end, so the nfets need an isolated p-well.
* With bodies at the rails the body effect at mid-rail would call for three times the width.
* Widths give below 0.1 % of the arm at ss, 1.62 V, -40 and 125 C (68 Ohm for Rz and Rp,
* 18 Ohm for Rx) with the nfet doing most of the work, since it is four times stronger per um.

* H switches
XSZHN zh_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZHP zh_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPHN ph_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPHP ph_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXHN xh_end sel_b xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXHP xh_end sel_t xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

* G switches
XSZGN zg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZGP zg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPGN pg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPGP pg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXGN xg_end sel_t xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXGP xg_end sel_b xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64

.ends ts_bridge
