* buf_x1 schematic testbench
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${parts}
.include ${cells}
.temp ${temp}
.param vdd=${vdd} vlow=${vlow} vhigh=${vhigh} state=${state}
.param vmid={(vhigh+vlow)/2} vhalf={(vhigh-vlow)/2}
.param buf_w=${buf_w} buf_ng=${buf_ng} buf_l=${buf_l}
.param strike_q=${strike_q} strike_t=${strike_t} strike_rise=30p strike_fall=150p

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* load resistance at this corner
xrl RL VDD VSS sch_load_x1
vrl RL 0 {vdd-0.45}

* static stage at legal levels, loaded by one buffer
va A 0 {vmid+vhalf*state}
van A_N 0 {vmid-vhalf*state}
xstage A A_N Y Y_N TAIL VDD VSS sch_buf_core w={buf_w} ng={buf_ng} l={buf_l}
vtail TAIL TAIL_M 0
xtail TAIL_M VBN VSS sch_tail_x1
xload Y Y_N LY LY_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}

* delay chain of driver, stage and fan-out
vda DA 0 pwl(0 {vlow} 1n {vlow} 1.02n {vhigh} 2n {vhigh} 2.02n {vlow})
vdan DA_N 0 pwl(0 {vhigh} 1n {vhigh} 1.02n {vlow} 2n {vlow} 2.02n {vhigh})
xdrive DA DA_N DB DB_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}
xdelay DB DB_N DY DY_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}
xfanout DY DY_N DL DL_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}

* strike, with a breakpoint at its start
vstrike ${strike_net} STRIKE 0
bstrike STRIKE VSS i={strike_q/(strike_fall-strike_rise)}
+ * (time > {strike_t} ? exp(-(time-{strike_t})/{strike_fall}) - exp(-(time-{strike_t})/{strike_rise}) : 0)
vbreak BREAK 0 pwl(0 0 {strike_t} 0 {strike_t+1p} 1)
rbreak BREAK 0 1k

.control
save v(y) v(y_n) v(db) v(db_n) v(dy) v(dy_n) i(vtail) i(vrl) i(vstrike)
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata data.txt v(y) v(y_n) v(db) v(db_n) v(dy) v(dy_n) i(vtail) i(vrl) i(vstrike)
.endc
.end
