* buf_x1 pair capacitances at the typical corner, for the hand calculation of its delay
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../schematic/parts.inc
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* pair of ucml_buf_x1 with A at the high legal level
va A 0 1.17
van A_N 0 0.85
xon Y_N A TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4
xoff Y A_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4
xty TAIL VBN VSS sch_tail_x1
xly Y VDD VSS sch_load_x1
xlyn Y_N VDD VSS sch_load_x1

.control
op
echo "on: cgs $&@n.xon.nsg13_lv_nmos[cgs] cgsol $&@n.xon.nsg13_lv_nmos[cgsol] cgdol $&@n.xon.nsg13_lv_nmos[cgdol] cgb $&@n.xon.nsg13_lv_nmos[cgb] cjd $&@n.xon.nsg13_lv_nmos[cjd]"
echo "off: cgs $&@n.xoff.nsg13_lv_nmos[cgs] cgsol $&@n.xoff.nsg13_lv_nmos[cgsol] cgdol $&@n.xoff.nsg13_lv_nmos[cgdol] cgb $&@n.xoff.nsg13_lv_nmos[cgb] cjd $&@n.xoff.nsg13_lv_nmos[cjd]"
.endc
.end
