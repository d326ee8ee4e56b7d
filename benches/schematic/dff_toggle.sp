* dff divide-by-two schematic testbench
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${parts}
.include ${cells}
.temp ${temp}
.param vdd=${vdd} vlow=${vlow} vhigh=${vhigh} period=${period}
.param latch_wd=${latch_wd} latch_ngd=${latch_ngd} latch_wh=${latch_wh} latch_ngh=${latch_ngh}
.param latch_wc=${latch_wc} latch_ngc=${latch_ngc} latch_l=${latch_l}

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* clock at legal levels, edges a quarter period long
vclk CLK 0 pulse({vlow} {vhigh} 0 {period/4} {period/4} {period/4} {period})
vclkn CLK_N 0 pulse({vhigh} {vlow} 0 {period/4} {period/4} {period/4} {period})

* master takes the inverted slave output while CLK is high, slave passes it on while CLK is low
xmaster SQ_N SQ CLK CLK_N MQ MQ_N VBN VDD VSS sch_latch
+ wd={latch_wd} ngd={latch_ngd} wh={latch_wh} ngh={latch_ngh} wc={latch_wc} ngc={latch_ngc} l={latch_l}
xslave MQ MQ_N CLK_N CLK SQ SQ_N VBN VDD VSS sch_latch
+ wd={latch_wd} ngd={latch_ngd} wh={latch_wh} ngh={latch_ngh} wc={latch_wc} ngc={latch_ngc} l={latch_l}
cmq MQ VSS 10f
cmqn MQ_N VSS 10f
csq SQ VSS 10f
csqn SQ_N VSS 10f

* start from a set state, since the balanced operating point is metastable
.ic v(MQ)={vdd} v(MQ_N)={vdd-0.45} v(SQ)={vdd} v(SQ_N)={vdd-0.45}

.control
save v(sq) v(sq_n) v(clk) v(clk_n)
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata data.txt v(sq) v(sq_n) v(clk) v(clk_n)
.endc
.end
