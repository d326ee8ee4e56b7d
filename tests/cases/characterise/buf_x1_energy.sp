* ucml_buf_x1 supply energy of an A rising edge at typ_1p20V_25C on a grid point: slew 160 ps, load 15 fF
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

* Input levels, 20-80% slew over 0.6 of the straight ramp, edge and window times
.param low={vdd - level_low} high={vdd - level_high}
.param ramp={160p / 0.6} load=15f
.param first=500p halfway={first + ramp / 2} stop=3500p

vss VSS 0 0
vdd VDD 0 {vdd}
xbias IREF VBN VDD VSS ucml_bias
iref VDD IREF 50u
.nodeset v(VBN)=0.5 v(IREF)=0.5
va A 0 pwl(0 {low} {first} {low} {first + ramp} {high})
van A_N 0 pwl(0 {high} {first} {high} {first + ramp} {low})
xdut A A_N Y Y_N VBN VDD VSS ucml_buf_x1
cy Y 0 {load}
cyn Y_N 0 {load}

.option method=gear reltol=1e-4
.tran 1p {stop} 0 2p

* Swing of Y, for the energy that charging both loads through it from VDD would take
.meas tran y_low find v(Y) at={first - 1p}
.meas tran y_high find v(Y) at={stop - 1p}

* Static supply current before the edge and after it
.meas tran current_before find i(vdd) at={first - 1p}
.meas tran current_after find i(vdd) at={stop - 1p}

* Supply charge on either side of the middle less the static current of that side; ngspice counts the current drawn as negative
.meas tran charge_early integ i(vdd) from={first} to={halfway}
.meas tran charge_late integ i(vdd) from={halfway} to={stop}
.meas tran rise_energy param='-vdd * (charge_early - current_before * (halfway - first) + charge_late - current_after * (stop - halfway))'
.meas tran load_energy param='2 * load * (y_high - y_low) * vdd'
.end
