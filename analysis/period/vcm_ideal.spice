* ts_vcm for the period accounting (analysis only): vcm and xref as ideal sources at their operating points
.subckt ts_vcm avdd avss en bias vcm xref
Vvcm vcm avss {ideal_vcm}
Vxref xref avss {ideal_xref}
.ends ts_vcm
