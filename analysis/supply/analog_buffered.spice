* ts_analog for the supply ladder (analysis only): no servo, and the comparator sees zn through an ideal buffer
.subckt ts_analog avdd avss en sel ibias trim0 trim1 trim2 trim3 trim4 comp
Xbias avdd avss en ibias trim0 trim1 trim2 trim3 trim4 bias_ccii bias_vcm bias_comp bias_clamp ts_bias
Xvcm avdd avss en bias_vcm vcm xref ts_vcm
Xcore avdd avss en sel zn y x vcm xref bias_ccii bias_clamp ts_core
Ebuffer zn_copy avss zn avss 1
Xcomp avdd avss en zn_copy vcm bias_comp comp ts_comp
Cwire_zn zn avss 10f
Cwire_vcm vcm avss 10f
Cwire_xref xref avss 10f
.ends ts_analog
