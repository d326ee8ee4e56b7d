* ucml_buf_x1 A to Y at typ_1p20V_25C between grid points: slew 65 ps, load 22 fF
* typ_1p20V_25C: tt, 1.2 V, 25 C, res typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 25
.param vdd=1.2
.param level_high=0.03
.param level_low=0.35

.include extracted/ucml_bias.spice
.include extracted/ucml_buf_x1.spice

* Input levels, 20-80% slew over 0.6 of the straight ramp, edge times
.param low={vdd - level_low} high={vdd - level_high} middle={(low + high) / 2}
.param ramp={65p / 0.6} load=22f
.param first=200p second=1400p stop=2600p

vss VSS 0 0

* Cell under test with its bias fixture, both outputs loaded
vdd VDD 0 {vdd}
xbias IREF VBN VDD VSS ucml_bias
iref VDD IREF 50u
.nodeset v(VBN)=0.5 v(IREF)=0.5
va A 0 pwl(0 {low} {first} {low} {first + ramp} {high} {second} {high} {second + ramp} {low})
van A_N 0 pwl(0 {high} {first} {high} {first + ramp} {low} {second} {low} {second + ramp} {high})
xdut A A_N Y Y_N VBN VDD VSS ucml_buf_x1
cy Y 0 {load}
cyn Y_N 0 {load}

* Reference copies held at A = 0 and A = 1 give the settled levels of Y; each has its own bias and supply
vref VDDR 0 {vdd}
xbias0 IREF0 VBN0 VDDR VSS ucml_bias
iref0 VDDR IREF0 50u
xbias1 IREF1 VBN1 VDDR VSS ucml_bias
iref1 VDDR IREF1 50u
.nodeset v(VBN0)=0.5 v(IREF0)=0.5 v(VBN1)=0.5 v(IREF1)=0.5
vlow LOW 0 {low}
vhigh HIGH 0 {high}
xref0 LOW HIGH YL YL_N VBN0 VDDR VSS ucml_buf_x1
xref1 HIGH LOW YH YH_N VBN1 VDDR VSS ucml_buf_x1

* Thresholds on the swing of Y
by20 Y20 0 v=v(YL) + 0.2 * (v(YH) - v(YL))
by50 Y50 0 v=v(YL) + 0.5 * (v(YH) - v(YL))
by80 Y80 0 v=v(YL) + 0.8 * (v(YH) - v(YL))

.option method=gear reltol=1e-4
.tran 0.5p {stop} 0 1p

* Settled levels: the cell's own before each edge and at the end, and the references'
.meas tran y_before find v(Y) at={first - 1p}
.meas tran y_between find v(Y) at={second - 1p}
.meas tran y_after find v(Y) at={stop - 1p}
.meas tran y_low find v(YL) at={first - 1p}
.meas tran y_high find v(YH) at={first - 1p}

* Rising edge of Y after A rises
.meas tran a_rise when v(A)={middle} rise=1
.meas tran y_rise_20 when v(Y)=v(Y20) rise=1
.meas tran y_rise_50 when v(Y)=v(Y50) rise=1
.meas tran y_rise_80 when v(Y)=v(Y80) rise=1
.meas tran cell_rise param='y_rise_50 - a_rise'
.meas tran rise_transition param='y_rise_80 - y_rise_20'

* Falling edge of Y after A falls; its 20% point is the upper threshold
.meas tran a_fall when v(A)={middle} fall=1
.meas tran y_fall_20 when v(Y)=v(Y80) fall=1
.meas tran y_fall_50 when v(Y)=v(Y50) fall=1
.meas tran y_fall_80 when v(Y)=v(Y20) fall=1
.meas tran cell_fall param='y_fall_50 - a_fall'
.meas tran fall_transition param='y_fall_80 - y_fall_20'
.end
