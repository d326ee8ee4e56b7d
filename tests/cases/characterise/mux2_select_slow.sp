* ucml_mux2 S to Y at slow_1p08V_125C on a grid point: slew 280 ps, load 15 fF, both side states
* slow_1p08V_125C: ss, 1.08 V, 125 C, res wcs
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=1.08
.param level_high=0.03
.param level_low=0.35

.include extracted/ucml_bias.spice
.include extracted/ucml_mux2.spice

* Input levels, 20-80% slew over 0.6 of the straight ramp, edge times
.param low={vdd - level_low} high={vdd - level_high} middle={(low + high) / 2}
.param ramp={280p / 0.6} load=15f
.param first=200p second=2000p stop=3800p

vss VSS 0 0
vlow LOW 0 {low}
vhigh HIGH 0 {high}

* S rises at the first edge and falls at the second, the same for both copies under test
vs S 0 pwl(0 {low} {first} {low} {first + ramp} {high} {second} {high} {second + ramp} {low})
vsn S_N 0 pwl(0 {high} {first} {high} {first + ramp} {low} {second} {low} {second + ramp} {high})

* Side state A0 = 0, A1 = 1: Y follows S
vdd1 VDD1 0 {vdd}
xbias1 IREF1 VBN1 VDD1 VSS ucml_bias
iref1 VDD1 IREF1 50u
xdut1 LOW HIGH HIGH LOW S S_N Y1 Y1_N VBN1 VDD1 VSS ucml_mux2
cy1 Y1 0 {load}
cyn1 Y1_N 0 {load}

* Side state A0 = 1, A1 = 0: Y follows S_N
vdd2 VDD2 0 {vdd}
xbias2 IREF2 VBN2 VDD2 VSS ucml_bias
iref2 VDD2 IREF2 50u
xdut2 HIGH LOW LOW HIGH S S_N Y2 Y2_N VBN2 VDD2 VSS ucml_mux2
cy2 Y2 0 {load}
cyn2 Y2_N 0 {load}

* Reference copies of each side state held at S = 0 and S = 1 give the settled levels of Y
vref VDDR 0 {vdd}
xbias10 IREF10 VBN10 VDDR VSS ucml_bias
iref10 VDDR IREF10 50u
xref10 LOW HIGH HIGH LOW LOW HIGH R10 R10_N VBN10 VDDR VSS ucml_mux2
xbias11 IREF11 VBN11 VDDR VSS ucml_bias
iref11 VDDR IREF11 50u
xref11 LOW HIGH HIGH LOW HIGH LOW R11 R11_N VBN11 VDDR VSS ucml_mux2
xbias20 IREF20 VBN20 VDDR VSS ucml_bias
iref20 VDDR IREF20 50u
xref20 HIGH LOW LOW HIGH LOW HIGH R20 R20_N VBN20 VDDR VSS ucml_mux2
xbias21 IREF21 VBN21 VDDR VSS ucml_bias
iref21 VDDR IREF21 50u
xref21 HIGH LOW LOW HIGH HIGH LOW R21 R21_N VBN21 VDDR VSS ucml_mux2
.nodeset v(VBN1)=0.5 v(IREF1)=0.5 v(VBN2)=0.5 v(IREF2)=0.5
.nodeset v(VBN10)=0.5 v(IREF10)=0.5 v(VBN11)=0.5 v(IREF11)=0.5
.nodeset v(VBN20)=0.5 v(IREF20)=0.5 v(VBN21)=0.5 v(IREF21)=0.5

* Thresholds of each copy's Y, from its level at S = 0 to its level at S = 1
b120 T120 0 v=v(R10) + 0.2 * (v(R11) - v(R10))
b150 T150 0 v=v(R10) + 0.5 * (v(R11) - v(R10))
b180 T180 0 v=v(R10) + 0.8 * (v(R11) - v(R10))
b220 T220 0 v=v(R20) + 0.2 * (v(R21) - v(R20))
b250 T250 0 v=v(R20) + 0.5 * (v(R21) - v(R20))
b280 T280 0 v=v(R20) + 0.8 * (v(R21) - v(R20))

.option method=gear reltol=1e-4
.tran 0.5p {stop} 0 2p

* Settled levels: each copy's own before each edge and at the end, and the references'
.meas tran y1_before find v(Y1) at={first - 1p}
.meas tran y1_between find v(Y1) at={second - 1p}
.meas tran y1_after find v(Y1) at={stop - 1p}
.meas tran y2_before find v(Y2) at={first - 1p}
.meas tran y2_between find v(Y2) at={second - 1p}
.meas tran y2_after find v(Y2) at={stop - 1p}
.meas tran r10 find v(R10) at={first - 1p}
.meas tran r11 find v(R11) at={first - 1p}
.meas tran r20 find v(R20) at={first - 1p}
.meas tran r21 find v(R21) at={first - 1p}

* Middle of each S edge
.meas tran s_rise when v(S)={middle} rise=1
.meas tran s_fall when v(S)={middle} fall=1

* A0 = 0, A1 = 1: Y rises as S rises and falls as S falls
.meas tran y1_rise_20 when v(Y1)=v(T120) rise=1
.meas tran y1_rise_50 when v(Y1)=v(T150) rise=1
.meas tran y1_rise_80 when v(Y1)=v(T180) rise=1
.meas tran y1_fall_20 when v(Y1)=v(T180) fall=1
.meas tran y1_fall_50 when v(Y1)=v(T150) fall=1
.meas tran y1_fall_80 when v(Y1)=v(T120) fall=1
.meas tran rise_delay_01 param='y1_rise_50 - s_rise'
.meas tran rise_slew_01 param='y1_rise_80 - y1_rise_20'
.meas tran fall_delay_01 param='y1_fall_50 - s_fall'
.meas tran fall_slew_01 param='y1_fall_80 - y1_fall_20'

* A0 = 1, A1 = 0: Y falls as S rises and rises as S falls; its S = 0 level is the high one
.meas tran y2_fall_20 when v(Y2)=v(T220) fall=1
.meas tran y2_fall_50 when v(Y2)=v(T250) fall=1
.meas tran y2_fall_80 when v(Y2)=v(T280) fall=1
.meas tran y2_rise_20 when v(Y2)=v(T280) rise=1
.meas tran y2_rise_50 when v(Y2)=v(T250) rise=1
.meas tran y2_rise_80 when v(Y2)=v(T220) rise=1
.meas tran fall_delay_10 param='y2_fall_50 - s_rise'
.meas tran fall_slew_10 param='y2_fall_80 - y2_fall_20'
.meas tran rise_delay_10 param='y2_rise_50 - s_fall'
.meas tran rise_slew_10 param='y2_rise_80 - y2_rise_20'
.end
