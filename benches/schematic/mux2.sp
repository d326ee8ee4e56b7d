* mux2 schematic testbench
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${parts}
.include ${cells}
.temp ${temp}
.param vdd=${vdd} vlow=${vlow} vhigh=${vhigh}
.param select=${select} state=${state}
.param vmid={(vhigh+vlow)/2} vhalf={(vhigh-vlow)/2}
.param buf_w=${buf_w} buf_ng=${buf_ng} buf_l=${buf_l}
.param mux_wd=${mux_wd} mux_ngd=${mux_ngd} mux_ws=${mux_ws} mux_ngs=${mux_ngs} mux_l=${mux_l}
.param strike_q=${strike_q} strike_t=${strike_t} strike_rise=30p strike_fall=150p

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* load resistance at this corner
xrl RL VDD VSS sch_load_x1
vrl RL 0 {vdd-0.45}

* static inputs at legal levels, the input not selected opposite to the output
vs S 0 {vmid+vhalf*select}
vsn S_N 0 {vmid-vhalf*select}
va1 A1 0 {vmid+vhalf*state*select}
va1n A1_N 0 {vmid-vhalf*state*select}
va0 A0 0 {vmid-vhalf*state*select}
va0n A0_N 0 {vmid+vhalf*state*select}
xmux A0 A0_N A1 A1_N S S_N Y Y_N S0 S1 TAIL VDD VSS sch_mux2_core
+ wd={mux_wd} ngd={mux_ngd} ws={mux_ws} ngs={mux_ngs} l={mux_l}
vtail TAIL TAIL_M 0
xtail TAIL_M VBN VSS sch_tail_x1
xload Y Y_N LY LY_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}

* strike, with a breakpoint at its start
vstrike ${strike_net} STRIKE 0
bstrike STRIKE VSS i={strike_q/(strike_fall-strike_rise)}
+ * (time > {strike_t} ? exp(-(time-{strike_t})/{strike_fall}) - exp(-(time-{strike_t})/{strike_rise}) : 0)
vbreak BREAK 0 pwl(0 0 {strike_t} 0 {strike_t+1p} 1)
rbreak BREAK 0 1k

.control
save v(y) v(y_n) i(vtail) i(vrl) i(vstrike)
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata data.txt v(y) v(y_n) i(vtail) i(vrl) i(vstrike)
.endc
.end
