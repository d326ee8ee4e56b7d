* ucml_mux2 leakage at slow_1p08V_125C in each of its eight states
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

.param low={vdd - level_low} high={vdd - level_high}

vss VSS 0 0
vlow LOW 0 {low}
vhigh HIGH 0 {high}

* One copy a state, each with its own bias and its own supply, named vddXYZ for A0 = X, A1 = Y, S = Z

vdd000 VDD000 0 {vdd}
xbias000 IREF000 VBN000 VDD000 VSS ucml_bias
iref000 VDD000 IREF000 50u
.nodeset v(VBN000)=0.5 v(IREF000)=0.5
xdut000 LOW HIGH LOW HIGH LOW HIGH Y000 Y000_N VBN000 VDD000 VSS ucml_mux2

vdd001 VDD001 0 {vdd}
xbias001 IREF001 VBN001 VDD001 VSS ucml_bias
iref001 VDD001 IREF001 50u
.nodeset v(VBN001)=0.5 v(IREF001)=0.5
xdut001 LOW HIGH LOW HIGH HIGH LOW Y001 Y001_N VBN001 VDD001 VSS ucml_mux2

vdd010 VDD010 0 {vdd}
xbias010 IREF010 VBN010 VDD010 VSS ucml_bias
iref010 VDD010 IREF010 50u
.nodeset v(VBN010)=0.5 v(IREF010)=0.5
xdut010 LOW HIGH HIGH LOW LOW HIGH Y010 Y010_N VBN010 VDD010 VSS ucml_mux2

vdd011 VDD011 0 {vdd}
xbias011 IREF011 VBN011 VDD011 VSS ucml_bias
iref011 VDD011 IREF011 50u
.nodeset v(VBN011)=0.5 v(IREF011)=0.5
xdut011 LOW HIGH HIGH LOW HIGH LOW Y011 Y011_N VBN011 VDD011 VSS ucml_mux2

vdd100 VDD100 0 {vdd}
xbias100 IREF100 VBN100 VDD100 VSS ucml_bias
iref100 VDD100 IREF100 50u
.nodeset v(VBN100)=0.5 v(IREF100)=0.5
xdut100 HIGH LOW LOW HIGH LOW HIGH Y100 Y100_N VBN100 VDD100 VSS ucml_mux2

vdd101 VDD101 0 {vdd}
xbias101 IREF101 VBN101 VDD101 VSS ucml_bias
iref101 VDD101 IREF101 50u
.nodeset v(VBN101)=0.5 v(IREF101)=0.5
xdut101 HIGH LOW LOW HIGH HIGH LOW Y101 Y101_N VBN101 VDD101 VSS ucml_mux2

vdd110 VDD110 0 {vdd}
xbias110 IREF110 VBN110 VDD110 VSS ucml_bias
iref110 VDD110 IREF110 50u
.nodeset v(VBN110)=0.5 v(IREF110)=0.5
xdut110 HIGH LOW HIGH LOW LOW HIGH Y110 Y110_N VBN110 VDD110 VSS ucml_mux2

vdd111 VDD111 0 {vdd}
xbias111 IREF111 VBN111 VDD111 VSS ucml_bias
iref111 VDD111 IREF111 50u
.nodeset v(VBN111)=0.5 v(IREF111)=0.5
xdut111 HIGH LOW HIGH LOW HIGH LOW Y111 Y111_N VBN111 VDD111 VSS ucml_mux2

.op
.end
