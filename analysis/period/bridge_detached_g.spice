* ts_bridge for the period accounting (analysis only): the on network alone, kit devices (G), whose pieces get their body capacitance as ts_bridge does
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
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
XSZGN zg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZGP zg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPGN pg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPGP pg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXGN xg_end sel_t xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXGP xg_end sel_b xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
.ends ts_bridge
