* ts_servo: DC servo that holds the mean of zn at vcm, proportional path and integrator
* Without it a mismatch of about 0.6 uA (sigma) between the conveyor's z copies and their originals
* sits on the 100 kOhm of Rz as a 60 mV offset, and the clamp clips one side harder than the other.
* bias is the clamp's pfet mirror gate, so every tail here follows the clamp's 2 uA reference and
* turns off with en. The integrator then holds its state on XCI between conversions.
.subckt ts_servo avdd avss zn vcm bias

* tail reference, one finger of the clamp's mirror
XMPR nref bias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR nref nref avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two-section low-pass, poles near 9 and 340 kHz
* 2 MOhm keeps the first section's conductance at zn to 5 % of Rz's. The second section has
* 1 MOhm, because 2 MOhm there left the integrating loop 58 degrees at slow. The ripple at the
* pair is then 0.5 mV peak to peak at slow, so it sees the mean of zn only.
XRF1A zn f1a avss sky130_fd_pr__res_high_po w=0.35 l=528
XRF1B f1a f1b avss sky130_fd_pr__res_high_po w=0.35 l=528
XRF1C f1b f1c avss sky130_fd_pr__res_high_po w=0.35 l=528
XRF1D f1c zf1 avss sky130_fd_pr__res_high_po w=0.35 l=528
XCF1 zf1 vcm sky130_fd_pr__cap_mim_m3_1 w=63 l=63
XRF2A zf1 f2a avss sky130_fd_pr__res_high_po w=0.35 l=528
XRF2B f2a zf2 avss sky130_fd_pr__res_high_po w=0.35 l=528
XCF2 zf2 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* proportional transconductor, output straight into zn
* 4 uA a side near weak inversion, a DC loop gain near 5 with Rz
XMST tail nref avss avss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
XMSI zn zf2 tail avss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XMSR mirror vcm tail avss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XMSD mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
XMSO zn mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28

* integrator, 0.5 uA tail into XCI
* Its input offset is what stays at zn, so the pair is large and the mirror long.
XMIT itail nref avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMII idiode zf2 itail avss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMIR hold vcm itail avss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMID idiode idiode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIO hold idiode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI hold vcm sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* range bound on the stored state
* Neither conducts within a threshold of vcm. At slow they stop the state 0.3 V below and 0.47 V
* above vcm, just past the correction pair's range, so any state left at power-up unwinds in the wait.
XMBU hold hold vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD vcm vcm hold avss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* correction pair, 1 uA a side, into zn and the proportional mirror
* 200 kOhm between the sources spreads its range to about +-0.3 V of the stored state, at most 2 uA
XMCT1 ca nref avss avss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCT2 cb nref avss avss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCA zn hold ca avss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCB mirror vcm cb avss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRCD ca cb avss sky130_fd_pr__res_high_po w=0.35 l=211
.ends ts_servo
