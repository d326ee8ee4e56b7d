* ucml_mux2 S capacitance at typ_1p20V_25C in both side states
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
.include extracted/ucml_mux2.spice

* Input levels, a 40 ps slew (20-80%) on S, edge times
.param low={vdd - level_low} high={vdd - level_high}
.param ramp={40p / 0.6} load=5f window={high - low}
.param first=200p second=1700p stop=3200p

vss VSS 0 0
vlow LOW 0 {low}
vhigh HIGH 0 {high}

* Side state A0 = 0, A1 = 1, with its own S sources
vdd1 VDD1 0 {vdd}
xbias1 IREF1 VBN1 VDD1 VSS ucml_bias
iref1 VDD1 IREF1 50u
vs1 S1 0 pwl(0 {low} {first} {low} {first + ramp} {high} {second} {high} {second + ramp} {low})
vs1n S1_N 0 pwl(0 {high} {first} {high} {first + ramp} {low} {second} {low} {second + ramp} {high})
xdut1 LOW HIGH HIGH LOW S1 S1_N Y1 Y1_N VBN1 VDD1 VSS ucml_mux2
cy1 Y1 0 {load}
cyn1 Y1_N 0 {load}

* Side state A0 = 1, A1 = 0
vdd2 VDD2 0 {vdd}
xbias2 IREF2 VBN2 VDD2 VSS ucml_bias
iref2 VDD2 IREF2 50u
vs2 S2 0 pwl(0 {low} {first} {low} {first + ramp} {high} {second} {high} {second + ramp} {low})
vs2n S2_N 0 pwl(0 {high} {first} {high} {first + ramp} {low} {second} {low} {second + ramp} {high})
xdut2 HIGH LOW LOW HIGH S2 S2_N Y2 Y2_N VBN2 VDD2 VSS ucml_mux2
cy2 Y2 0 {load}
cyn2 Y2_N 0 {load}
.nodeset v(VBN1)=0.5 v(IREF1)=0.5 v(VBN2)=0.5 v(IREF2)=0.5

.option method=gear reltol=1e-4
.tran 1p {stop} 0 2p

* Y of each copy after S rises, to show that it switched
.meas tran y1_selected find v(Y1) at={second - 1p}
.meas tran y2_selected find v(Y2) at={second - 1p}

* Charge that each S source delivers over each edge, as capacitance over the legal window
.meas tran charge_01_rise integ i(vs1) from={first} to={second}
.meas tran charge_01_fall integ i(vs1) from={second} to={stop}
.meas tran charge_10_rise integ i(vs2) from={first} to={second}
.meas tran charge_10_fall integ i(vs2) from={second} to={stop}
.meas tran rise_capacitance_01 param='-charge_01_rise / window'
.meas tran fall_capacitance_01 param='charge_01_fall / window'
.meas tran rise_capacitance_10 param='-charge_10_rise / window'
.meas tran fall_capacitance_10 param='charge_10_fall / window'
.end
