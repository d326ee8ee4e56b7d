* ucml_latch
.SUBCKT ucml_latch D D_N CLK CLK_N Q Q_N VBN VDD VSS
* data pair, steering while CLK is high
MD Q_N D SD VSS sg13_lv_nmos w=10u l=0.13u ng=4
MDN Q D_N SD VSS sg13_lv_nmos w=10u l=0.13u ng=4
* hold pair, cross-coupled, steering while CLK is low
MHN Q Q_N SH VSS sg13_lv_nmos w=15u l=0.13u ng=6
MH Q_N Q SH VSS sg13_lv_nmos w=15u l=0.13u ng=6
* clock pair
MC SD CLK TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=6
MCN SH CLK_N TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=8
* tail, six bias units
MT1 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT2 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT3 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT4 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT5 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
MT6 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* loads
XRQ Q VDD VSS rppd w=0.8u l=4.4u
XRQN Q_N VDD VSS rppd w=0.8u l=4.4u
.ENDS
