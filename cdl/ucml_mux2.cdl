* ucml_mux2
.SUBCKT ucml_mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
* A0 pair, steering while S is low
MA0 Y_N A0 S0 VSS sg13_lv_nmos w=30u l=0.13u ng=10
MA0N Y A0_N S0 VSS sg13_lv_nmos w=30u l=0.13u ng=10
* A1 pair, steering while S is high
MA1N Y A1_N S1 VSS sg13_lv_nmos w=30u l=0.13u ng=10
MA1 Y_N A1 S1 VSS sg13_lv_nmos w=30u l=0.13u ng=10
* select pair
MSN S0 S_N TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=10
MS S1 S TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=10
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
