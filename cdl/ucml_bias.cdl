* ucml_bias
.SUBCKT ucml_bias IREF VBN VDD VSS
* reference unit, drain held near a pair's common source by the replica
MD X VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MS IREF VDD X VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XRG IREF VBN VSS rppd w=0.8u l=4.4u
* filter on VBN
MC VSS VBN VSS VSS sg13_lv_nmos w=300u l=1u ng=25
.ENDS
