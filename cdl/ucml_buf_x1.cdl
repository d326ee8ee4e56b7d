* ucml_buf_x1
.SUBCKT ucml_buf_x1 A A_N Y Y_N VBN VDD VSS
* pair
MA Y_N A TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4
MAN Y A_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4
* tail, six bias units
MT1 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT2 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT3 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT4 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT5 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT6 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* loads
XRY Y VDD VSS rppd w=0.8u l=4.4u
XRYN Y_N VDD VSS rppd w=0.8u l=4.4u
.ENDS
