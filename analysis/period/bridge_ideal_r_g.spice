* ts_bridge for the period accounting (analysis only): the on network alone, ideal resistors of the units' own value, the pieces' body capacitance kept (G)
* Each piece keeps the p2ps halves at its ends that benches/body_capacitance.py gives it.
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
RRZG1A zn rzg1_1 {ideal_unit_g / 4}
XBRZG1A_0 zn avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG1A_1 rzg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG1B rzg1_1 rzg1_2 {ideal_unit_g / 4}
XBRZG1B_0 rzg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG1B_1 rzg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG1C rzg1_2 rzg1_3 {ideal_unit_g / 4}
XBRZG1C_0 rzg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG1C_1 rzg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG1D rzg1_3 zg1 {ideal_unit_g / 4}
XBRZG1D_0 rzg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG1D_1 zg1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG2A zg1 rzg2_1 {ideal_unit_g / 4}
XBRZG2A_0 zg1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG2A_1 rzg2_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG2B rzg2_1 rzg2_2 {ideal_unit_g / 4}
XBRZG2B_0 rzg2_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG2B_1 rzg2_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG2C rzg2_2 rzg2_3 {ideal_unit_g / 4}
XBRZG2C_0 rzg2_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG2C_1 rzg2_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG2D rzg2_3 zg2 {ideal_unit_g / 4}
XBRZG2D_0 rzg2_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG2D_1 zg2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG3A zg2 rzg3_1 {ideal_unit_g / 4}
XBRZG3A_0 zg2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG3A_1 rzg3_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG3B rzg3_1 rzg3_2 {ideal_unit_g / 4}
XBRZG3B_0 rzg3_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG3B_1 rzg3_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG3C rzg3_2 rzg3_3 {ideal_unit_g / 4}
XBRZG3C_0 rzg3_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG3C_1 rzg3_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG3D rzg3_3 zg3 {ideal_unit_g / 4}
XBRZG3D_0 rzg3_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG3D_1 zg3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG4A zg3 rzg4_1 {ideal_unit_g / 4}
XBRZG4A_0 zg3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG4A_1 rzg4_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG4B rzg4_1 rzg4_2 {ideal_unit_g / 4}
XBRZG4B_0 rzg4_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG4B_1 rzg4_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG4C rzg4_2 rzg4_3 {ideal_unit_g / 4}
XBRZG4C_0 rzg4_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG4C_1 rzg4_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG4D rzg4_3 zg4 {ideal_unit_g / 4}
XBRZG4D_0 rzg4_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG4D_1 zg4 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG5A zg4 rzg5_1 {ideal_unit_g / 4}
XBRZG5A_0 zg4 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG5A_1 rzg5_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG5B rzg5_1 rzg5_2 {ideal_unit_g / 4}
XBRZG5B_0 rzg5_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG5B_1 rzg5_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG5C rzg5_2 rzg5_3 {ideal_unit_g / 4}
XBRZG5C_0 rzg5_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG5C_1 rzg5_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRZG5D rzg5_3 zg_end {ideal_unit_g / 4}
XBRZG5D_0 rzg5_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRZG5D_1 zg_end avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG1A y rpg1_1 {ideal_unit_g / 4}
XBRPG1A_0 y avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG1A_1 rpg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG1B rpg1_1 rpg1_2 {ideal_unit_g / 4}
XBRPG1B_0 rpg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG1B_1 rpg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG1C rpg1_2 rpg1_3 {ideal_unit_g / 4}
XBRPG1C_0 rpg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG1C_1 rpg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG1D rpg1_3 pg1 {ideal_unit_g / 4}
XBRPG1D_0 rpg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG1D_1 pg1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG2A pg1 rpg2_1 {ideal_unit_g / 4}
XBRPG2A_0 pg1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG2A_1 rpg2_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG2B rpg2_1 rpg2_2 {ideal_unit_g / 4}
XBRPG2B_0 rpg2_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG2B_1 rpg2_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG2C rpg2_2 rpg2_3 {ideal_unit_g / 4}
XBRPG2C_0 rpg2_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG2C_1 rpg2_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG2D rpg2_3 pg2 {ideal_unit_g / 4}
XBRPG2D_0 rpg2_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG2D_1 pg2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG3A pg2 rpg3_1 {ideal_unit_g / 4}
XBRPG3A_0 pg2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG3A_1 rpg3_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG3B rpg3_1 rpg3_2 {ideal_unit_g / 4}
XBRPG3B_0 rpg3_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG3B_1 rpg3_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG3C rpg3_2 rpg3_3 {ideal_unit_g / 4}
XBRPG3C_0 rpg3_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG3C_1 rpg3_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG3D rpg3_3 pg3 {ideal_unit_g / 4}
XBRPG3D_0 rpg3_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG3D_1 pg3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG4A pg3 rpg4_1 {ideal_unit_g / 4}
XBRPG4A_0 pg3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG4A_1 rpg4_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG4B rpg4_1 rpg4_2 {ideal_unit_g / 4}
XBRPG4B_0 rpg4_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG4B_1 rpg4_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG4C rpg4_2 rpg4_3 {ideal_unit_g / 4}
XBRPG4C_0 rpg4_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG4C_1 rpg4_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRPG4D rpg4_3 pg_end {ideal_unit_g / 4}
XBRPG4D_0 rpg4_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRPG4D_1 pg_end avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRXG1A x rxg1_1 {ideal_unit_g / 4}
XBRXG1A_0 x avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRXG1A_1 rxg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRXG1B rxg1_1 rxg1_2 {ideal_unit_g / 4}
XBRXG1B_0 rxg1_1 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRXG1B_1 rxg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRXG1C rxg1_2 rxg1_3 {ideal_unit_g / 4}
XBRXG1C_0 rxg1_2 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRXG1C_1 rxg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
RRXG1D rxg1_3 xg_end {ideal_unit_g / 4}
XBRXG1D_0 rxg1_3 avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XBRXG1D_1 xg_end avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92
XSZGN zg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZGP zg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPGN pg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPGP pg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXGN xg_end sel_t xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXGP xg_end sel_b xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
.ends ts_bridge
