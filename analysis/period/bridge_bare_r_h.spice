* ts_bridge for the period accounting (analysis only): the on network alone, ideal resistors of the units' own value without body capacitance (H)
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
RRZH1 zn zh1 {ideal_unit_h}
RRZH2 zh1 zh2 {ideal_unit_h}
RRZH3 zh2 zh3 {ideal_unit_h}
RRZH4 zh3 zh4 {ideal_unit_h}
RRZH5 zh4 zh_end {ideal_unit_h}
RRPH1 y ph1 {ideal_unit_h}
RRPH2 ph1 ph2 {ideal_unit_h}
RRPH3 ph2 ph3 {ideal_unit_h}
RRPH4 ph3 ph_end {ideal_unit_h}
RRXH1 x xh_end {ideal_unit_h}
XSZHN zh_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSZHP zh_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSPHN ph_end sel_b vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XSPHP ph_end sel_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XSXHN xh_end sel_b xref xref sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=69.6 as=69.6 pd=489.28 ps=489.28
XSXHP xh_end sel_t xref xref sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64
.ends ts_bridge
