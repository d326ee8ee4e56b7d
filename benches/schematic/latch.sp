* latch schematic testbench
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${parts}
.include ${cells}
.temp ${temp}
.param vdd=${vdd} vlow=${vlow} vhigh=${vhigh} state=${state}
.param vmid={(vhigh+vlow)/2} vhalf={(vhigh-vlow)/2}
.param buf_w=${buf_w} buf_ng=${buf_ng} buf_l=${buf_l}
.param latch_wd=${latch_wd} latch_ngd=${latch_ngd} latch_wh=${latch_wh} latch_ngh=${latch_ngh}
.param latch_wc=${latch_wc} latch_ngc=${latch_ngc} latch_l=${latch_l}
.param strike_q=${strike_q} strike_t=${strike_t} strike_rise=30p strike_fall=150p

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* load resistance at this corner
xrl RL VDD VSS sch_load_x1
vrl RL 0 {vdd-0.45}

* held latch at legal levels, transparent until 1 ns and then holding against D
vd D 0 pwl(0 {vmid+vhalf*state} 1.02n {vmid+vhalf*state} 1.04n {vmid-vhalf*state})
vdn D_N 0 pwl(0 {vmid-vhalf*state} 1.02n {vmid-vhalf*state} 1.04n {vmid+vhalf*state})
vclk CLK 0 pwl(0 {vhigh} 1n {vhigh} 1.02n {vlow})
vclkn CLK_N 0 pwl(0 {vlow} 1n {vlow} 1.02n {vhigh})
xlatch D D_N CLK CLK_N Q Q_N SD SH TAIL VDD VSS sch_latch_core
+ wd={latch_wd} ngd={latch_ngd} wh={latch_wh} ngh={latch_ngh} wc={latch_wc} ngc={latch_ngc} l={latch_l}
vtail TAIL TAIL_M 0
xtail TAIL_M VBN VSS sch_tail_x1
cq Q VSS 10f
cqn Q_N VSS 10f

* timed latch behind buffers, D turns while it holds and the rising clock takes it
vtd TD0 0 pwl(0 {vlow} 1.3n {vlow} 1.32n {vhigh} 3.3n {vhigh} 3.32n {vlow})
vtdn TD0_N 0 pwl(0 {vhigh} 1.3n {vhigh} 1.32n {vlow} 3.3n {vlow} 3.32n {vhigh})
vtclk TC0 0 pwl(0 {vhigh} 1n {vhigh} 1.02n {vlow} 2n {vlow} 2.02n {vhigh} 3n {vhigh} 3.02n {vlow} 4n {vlow} 4.02n {vhigh})
vtclkn TC0_N 0 pwl(0 {vlow} 1n {vlow} 1.02n {vhigh} 2n {vhigh} 2.02n {vlow} 3n {vlow} 3.02n {vhigh} 4n {vhigh} 4.02n {vlow})
xtdbuf TD0 TD0_N TD TD_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}
xtcbuf TC0 TC0_N TC TC_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}
xtlatch TD TD_N TC TC_N TQ TQ_N VBN VDD VSS sch_latch
+ wd={latch_wd} ngd={latch_ngd} wh={latch_wh} ngh={latch_ngh} wc={latch_wc} ngc={latch_ngc} l={latch_l}
ctq TQ VSS 10f
ctqn TQ_N VSS 10f

* strike, with a breakpoint at its start
vstrike ${strike_net} STRIKE 0
bstrike STRIKE VSS i={strike_q/(strike_fall-strike_rise)}
+ * (time > {strike_t} ? exp(-(time-{strike_t})/{strike_fall}) - exp(-(time-{strike_t})/{strike_rise}) : 0)
vbreak BREAK 0 pwl(0 0 {strike_t} 0 {strike_t+1p} 1)
rbreak BREAK 0 1k

.control
save v(q) v(q_n) v(tc) v(tc_n) v(tq) v(tq_n) i(vtail) i(vrl) i(vstrike)
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata data.txt v(q) v(q_n) v(tc) v(tc_n) v(tq) v(tq_n) i(vtail) i(vrl) i(vstrike)
.endc
.end
