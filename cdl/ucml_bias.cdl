* ucml_bias
.SUBCKT ucml_bias IREF VBN VDD VSS
MD IREF VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XRG IREF VBN VSS rppd w=0.8u l=6.8u
.ENDS
