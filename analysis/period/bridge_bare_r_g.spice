* ts_bridge for the period accounting (analysis only): the on network alone, ideal resistors of the units' own value without body capacitance (G)
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
RRZG1 zn zg1 {ideal_unit_g}
RRZG2 zg1 zg2 {ideal_unit_g}
RRZG3 zg2 zg3 {ideal_unit_g}
RRZG4 zg3 zg4 {ideal_unit_g}
RRZG5 zg4 zg_end {ideal_unit_g}
RRPG1 y pg1 {ideal_unit_g}
RRPG2 pg1 pg2 {ideal_unit_g}
RRPG3 pg2 pg3 {ideal_unit_g}
RRPG4 pg3 pg_end {ideal_unit_g}
RRXG1 x xg_end {ideal_unit_g}
XSZGN zg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZGP zg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPGN pg_end sel_t vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPGP pg_end sel_b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXGN xg_end sel_t xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXGP xg_end sel_b xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
.ends ts_bridge
