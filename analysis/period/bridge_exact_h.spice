* ts_bridge for the period accounting (analysis only): the on network alone, ideal 20 kOhm units and 2.4 pF, switches shorted (H)
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
CCS zn y 2.4p
CCP y vcm 2.4p
RRZH1 zn zh1 20k
RRZH2 zh1 zh2 20k
RRZH3 zh2 zh3 20k
RRZH4 zh3 zh4 20k
RRZH5 zh4 zh_end 20k
RRPH1 y ph1 20k
RRPH2 ph1 ph2 20k
RRPH3 ph2 ph3 20k
RRPH4 ph3 ph_end 20k
RRXH1 x xh_end 20k
VSZHN zh_end vcm 0
VSPHN ph_end vcm 0
VSXHN xh_end xref 0
.ends ts_bridge
