* ucml_latch D capacitance at typ_1p20V_25C, holding (CLK = 0) and transparent (CLK = 1)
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
.include extracted/ucml_latch.spice

* Input levels, a 40 ps slew (20-80%) on every edge, edge times
.param low={vdd - level_low} high={vdd - level_high} middle={(low + high) / 2}
.param ramp={40p / 0.6} load=5f window={high - low}
.param close=200p rise_held=1000p fall_held=2000p open=3000p rise_open=4000p fall_open=5000p stop=6000p

vss VSS 0 0
vdd VDD 0 {vdd}
xbias IREF VBN VDD VSS ucml_bias
iref VDD IREF 50u
.nodeset v(VBN)=0.5 v(IREF)=0.5

* CLK closes the latch on 0, D moves while it holds, CLK opens it and D moves again
vclk CLK 0 pwl(0 {high} {close} {high} {close + ramp} {low} {open} {low} {open + ramp} {high})
vclkn CLK_N 0 pwl(0 {low} {close} {low} {close + ramp} {high} {open} {high} {open + ramp} {low})
vd D 0 pwl(0 {low} {rise_held} {low} {rise_held + ramp} {high} {fall_held} {high} {fall_held + ramp} {low}
+ {rise_open} {low} {rise_open + ramp} {high} {fall_open} {high} {fall_open + ramp} {low})
vdn D_N 0 pwl(0 {high} {rise_held} {high} {rise_held + ramp} {low} {fall_held} {low} {fall_held + ramp} {high}
+ {rise_open} {high} {rise_open + ramp} {low} {fall_open} {low} {fall_open + ramp} {high})
xdut D D_N CLK CLK_N Q Q_N VBN VDD VSS ucml_latch
cq Q 0 {load}
cqn Q_N 0 {load}

.option method=gear reltol=1e-4
.tran 1p {stop} 0 2p

* Q holds 0 while D moves, then follows D
.meas tran q_held_high find v(Q) at={fall_held - 1p}
.meas tran qn_held_high find v(Q_N) at={fall_held - 1p}
.meas tran q_open_high find v(Q) at={fall_open - 1p}
.meas tran qn_open_high find v(Q_N) at={fall_open - 1p}

* Charge that the D source delivers over each edge, as capacitance over the legal window
.meas tran charge_held_rise integ i(vd) from={rise_held} to={fall_held}
.meas tran charge_held_fall integ i(vd) from={fall_held} to={open}
.meas tran charge_open_rise integ i(vd) from={rise_open} to={fall_open}
.meas tran charge_open_fall integ i(vd) from={fall_open} to={stop}
.meas tran held_rise_capacitance param='-charge_held_rise / window'
.meas tran held_fall_capacitance param='charge_held_fall / window'
.meas tran open_rise_capacitance param='-charge_open_rise / window'
.meas tran open_fall_capacitance param='charge_open_fall / window'
.end
