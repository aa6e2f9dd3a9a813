* ts_bridge for the period accounting (analysis only): the on network alone, ideal 20 kOhm units and 2.4 pF, switches shorted (G)
.subckt ts_bridge avdd avss zn y x vcm xref sel
XMI1N sel_b sel avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2N sel_t sel_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P sel_t sel_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
CCS zn y 2.4p
CCP y vcm 2.4p
RRZG1 zn zg1 20k
RRZG2 zg1 zg2 20k
RRZG3 zg2 zg3 20k
RRZG4 zg3 zg4 20k
RRZG5 zg4 zg_end 20k
RRPG1 y pg1 20k
RRPG2 pg1 pg2 20k
RRPG3 pg2 pg3 20k
RRPG4 pg3 pg_end 20k
RRXG1 x xg_end 20k
VSZGN zg_end vcm 0
VSPGN pg_end vcm 0
VSXGN xg_end xref 0
.ends ts_bridge
