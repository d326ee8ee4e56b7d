* ucml_buf_x1 with a device line cut short
.subckt ucml_buf_x1 A A_N Y Y_N VBN VDD VSS
X0 tail A_N Y VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 Y_N A tail VSS sg13_lv_nmos ad=0.57p pd=
X5 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X6 VDD Y_N VSS rppd l=4.4u w=0.8u
X7 Y A_N tail VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X8 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X9 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X10 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X11 tail A Y_N VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X12 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X13 VSS VBN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X14 tail A_N Y VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X15 Y_N A tail VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X16 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X17 VDD Y VSS rppd l=4.4u w=0.8u
X18 Y A_N tail VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X19 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X20 tail A Y_N VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X21 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
Cw0 A A_N 3.555e-17
Cw1 A VSS 8.0785e-16
Cw2 A Y_N 3.5088e-16
Cw3 A tail 1.4842e-16
Cw4 A_N VSS 8.0785e-16
Cw5 A_N Y 3.5088e-16
Cw6 A_N tail 1.4842e-16
Cw7 VBN VSS 6.51269e-15
Cw8 VBN tail 1.29668e-15
Cw9 VDD VSS 1.94434e-15
Cw10 VDD Y 7.38e-18
Cw11 VDD Y_N 7.38e-18
Cw12 VDD net_4_16_17_935 1.2404e-16
Cw13 VDD net_8_17_935 1.2404e-16
Cw14 VSS Y 4.1527e-16
Cw15 VSS Y_N 4.1527e-16
Cw16 VSS net_4_16_17_935 6.7697e-16
Cw17 VSS net_8_17_935 6.7697e-16
Cw18 VSS tail 3.50852e-15
Cw19 Y Y_N 3.274e-17
Cw20 Y net_8_17_935 3.808e-17
Cw21 Y tail 2.13866e-15
Cw22 Y_N net_4_16_17_935 3.808e-17
Cw23 Y_N tail 2.13866e-15
Cw24 net_4_16_17_935 net_8_17_935 1.708e-17
Rfloat0 net_4_16_17_935 0 1e15
Rfloat1 net_8_17_935 0 1e15
.ends ucml_buf_x1
