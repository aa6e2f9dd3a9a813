* Drawn core: conveyor, switched Wien network and clamp
.subckt ts_core avdd avss en sel zn y x vcm xref bias_ccii bias_clamp
Xccii avdd avss en y x zn bias_ccii ts_ccii
Xbridge avdd avss zn y x vcm xref sel ts_bridge
Xclamp avdd avss zn vcm bias_clamp ts_clamp
.ends ts_core
