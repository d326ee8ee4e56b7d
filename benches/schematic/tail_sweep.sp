* tail currents of the x1 stages at 1.08 V from -40 C to 125 C
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib ${res}
.include parts.inc
.include cells.inc
.temp ${temp}
.param vdd = 1.08 vlow = {vdd - 0.35} vhigh = {vdd - 0.03}

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias
vhi HI 0 {vhigh}
vlo LO 0 {vlow}

* buffer, latch taking D = 1 and then holding against D, mux2 selecting A1, each tail on its own ammeter
xbuf HI LO BY BY_N BT VDD VSS sch_buf_core w=12u ng=4
vbt BT BTM 0
xbt BTM VBN VSS sch_tail_x1
vd D 0 pwl(0 {vhigh} 1.02n {vhigh} 1.04n {vlow})
vdn D_N 0 pwl(0 {vlow} 1.02n {vlow} 1.04n {vhigh})
vclk CLK 0 pwl(0 {vhigh} 1n {vhigh} 1.02n {vlow})
vclkn CLK_N 0 pwl(0 {vlow} 1n {vlow} 1.02n {vhigh})
xlatch D D_N CLK CLK_N Q Q_N SD SH LT VDD VSS sch_latch_core wd=15u ngd=6 wh=20u ngh=8 wc=15u ngc=6
vlt LT LTM 0
xlt LTM VBN VSS sch_tail_x1
xmux LO HI HI LO HI LO Y Y_N S0 S1 MT VDD VSS sch_mux2_core wd=30u ngd=10 ws=30u ngs=10
vmt MT MTM 0
xmt MTM VBN VSS sch_tail_x1

.control
tran 5p 5n
meas tran buffer find i(vbt) at=4.9n
meas tran latch find i(vlt) at=4.9n
meas tran mux2 find i(vmt) at=4.9n
let diff = v(Q) - v(Q_N)
meas tran held find diff at=4.9n
meas tran buffer_drain find v(BT) at=4.9n
meas tran latch_drain find v(LT) at=4.9n
meas tran mux2_drain find v(MT) at=4.9n
meas tran reference_drain find v(xbias.x) at=4.9n
echo "sweep ${temp} buffer $&buffer latch $&latch mux2 $&mux2 held $&held drains $&buffer_drain $&latch_drain $&mux2_drain reference $&reference_drain"
.endc
.end
