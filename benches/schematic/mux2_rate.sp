* mux2 data-rate schematic testbench
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${parts}
.include ${cells}
.temp ${temp}
.param vdd=${vdd} vlow=${vlow} vhigh=${vhigh}
.param buf_w=${buf_w} buf_ng=${buf_ng} buf_l=${buf_l}
.param mux_wd=${mux_wd} mux_ngd=${mux_ngd} mux_ws=${mux_ws} mux_ngs=${mux_ngs} mux_l=${mux_l}

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS sch_bias

* half-rate select and the even and odd bits of the pattern, at legal levels
vs S 0 pwl(${s_wave})
vsn S_N 0 pwl(${s_n_wave})
va0 A0 0 pwl(${a0_wave})
va0n A0_N 0 pwl(${a0_n_wave})
va1 A1 0 pwl(${a1_wave})
va1n A1_N 0 pwl(${a1_n_wave})

* mux with a fan-out of one
xmux A0 A0_N A1 A1_N S S_N Y Y_N S0 S1 TAIL VDD VSS sch_mux2_core
+ wd={mux_wd} ngd={mux_ngd} ws={mux_ws} ngs={mux_ngs} l={mux_l}
xtail TAIL VBN VSS sch_tail_x1
xload Y Y_N LY LY_N VBN VDD VSS sch_buf w={buf_w} ng={buf_ng} l={buf_l}

.control
save v(y) v(y_n) v(s) v(s_n)
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata data.txt v(y) v(y_n) v(s) v(s_n)
.endc
.end
