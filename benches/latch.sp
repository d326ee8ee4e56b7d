* latch: held differential, swing and tail current of ucml_latch behind buffers
.param tedge = 30p hi = {vdd - level_high} lo = {vdd - level_low}
vdd VDD 0 {vdd}
vss VSS 0 0
vssd VSSD 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* Start the operating point near the bias. With an ideal reference source the bias loop has no other DC path, and the search can diverge.
.nodeset v(VBN)=0.5 v(IREF)=0.5

* Drive D and CLK at the legal levels through buffers. The latch is transparent with D = 1 until 2 ns, holds
* while D falls at 2.5 ns, is transparent with D = 0 from 4 ns and holds while D rises at 6.5 ns.
vd ID 0 pwl(0 {hi} {2.5n - tedge/2} {hi} {2.5n + tedge/2} {lo} {6.5n - tedge/2} {lo} {6.5n + tedge/2} {hi})
vdn ID_N 0 pwl(0 {lo} {2.5n - tedge/2} {lo} {2.5n + tedge/2} {hi} {6.5n - tedge/2} {hi} {6.5n + tedge/2} {lo})
vclk ICLK 0 pwl(0 {hi} {2n - tedge/2} {hi} {2n + tedge/2} {lo} {4n - tedge/2} {lo} {4n + tedge/2} {hi}
+ {6n - tedge/2} {hi} {6n + tedge/2} {lo})
vclkn ICLK_N 0 pwl(0 {lo} {2n - tedge/2} {lo} {2n + tedge/2} {hi} {4n - tedge/2} {hi} {4n + tedge/2} {lo}
+ {6n - tedge/2} {lo} {6n + tedge/2} {hi})
xdrvd ID ID_N D D_N VBN VDD VSS ucml_buf_x1
xdrvclk ICLK ICLK_N CLK CLK_N VBN VDD VSS ucml_buf_x1

* latch on its own VSS source, fan-out of one
xdut D D_N CLK CLK_N Q Q_N VBN VDD VSSD ucml_latch
xload Q Q_N W W_N VBN VDD VSS ucml_buf_x1

* load resistor of the drawn size, for Itail x RL of this corner
vrl RL 0 1
xrl RL 0 0 rppd w=0.8u l=4.4u

.control
tran 1p 8n

* sample each state at the end of its phase
meas tran q_t1 find v(Q) at=1.9n
meas tran qn_t1 find v(Q_N) at=1.9n
meas tran i_t1 find i(vssd) at=1.9n
meas tran q_h1 find v(Q) at=3.9n
meas tran qn_h1 find v(Q_N) at=3.9n
meas tran i_h1 find i(vssd) at=3.9n
meas tran q_t0 find v(Q) at=5.9n
meas tran qn_t0 find v(Q_N) at=5.9n
meas tran i_t0 find i(vssd) at=5.9n
meas tran q_h0 find v(Q) at=7.9n
meas tran qn_h0 find v(Q_N) at=7.9n
meas tran i_h0 find i(vssd) at=7.9n
meas tran irl find i(vrl) at=1.9n
let rl = -1 / irl

* held differential with the stored sign
let held1 = (q_h1 - qn_h1) * 1000
let held0 = (qn_h0 - q_h0) * 1000

* Divide each swing by the tail current of the state in which that pin is low, because that current sets its low level.
let swing_q_t = (q_t1 - q_t0) * 1000
let swing_qn_t = (qn_t0 - qn_t1) * 1000
let swing_q_h = (q_h1 - q_h0) * 1000
let swing_qn_h = (qn_h0 - qn_h1) * 1000
let ratio_q_t = swing_q_t / 1000 / (i_t0 * rl)
let ratio_qn_t = swing_qn_t / 1000 / (i_t1 * rl)
let ratio_q_h = swing_q_h / 1000 / (i_h0 * rl)
let ratio_qn_h = swing_qn_h / 1000 / (i_h1 * rl)

let itail_t1 = i_t1 * 1e6
let itail_h1 = i_h1 * 1e6
let itail_t0 = i_t0 * 1e6
let itail_h0 = i_h0 * 1e6

echo "rl_ohm = $&rl"
echo "held_mv = $&held1"
echo "held_mv = $&held0"
echo "swing_mv = $&swing_q_t"
echo "swing_mv = $&swing_qn_t"
echo "swing_mv = $&swing_q_h"
echo "swing_mv = $&swing_qn_h"
echo "swing_ratio = $&ratio_q_t"
echo "swing_ratio = $&ratio_qn_t"
echo "swing_ratio = $&ratio_q_h"
echo "swing_ratio = $&ratio_qn_h"
echo "itail_ua = $&itail_t1"
echo "itail_ua = $&itail_h1"
echo "itail_ua = $&itail_t0"
echo "itail_ua = $&itail_h0"
.endc
.end
