* ts_core for the sample probes (analysis only): conveyor and clamp pins through 0 V sensors, loop broken at y by an ideal L and C
* Only passives and sources are added, so a mismatch seed draws the same devices as in the product.
.subckt ts_core avdd avss en sel zn y x vcm xref bias_ccii bias_clamp
Xccii avdd avss en yc xc zc bias_ccii ts_ccii
Xbridge avdd avss zn y x vcm xref sel ts_bridge
Xclamp avdd avss znc vcm bias_clamp ts_clamp

* sensors
Vpx xc x 0
Vpz zc zn 0
Vpc zn znc 0

* loop break, DC through Lbreak and AC from Vdrive
Lbreak y yc 1k
Cbreak drive yc 1
Vdrive drive avss dc 0 ac 1
Ixt avss x dc 0 ac 0
.ends ts_core
