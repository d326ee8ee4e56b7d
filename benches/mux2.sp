* mux2: swing, tail current and data rate of ucml_mux2 behind buffers
.param tedge = 30p hi = {vdd - level_high} lo = {vdd - level_low}

* slot width, set for each rate below, and the inputs of the operating points
.param ut = 125p sel = 0 bit0 = 1 bit1 = 0

vdd VDD 0 {vdd}
vss VSS 0 0
vssd VSSD 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* Start the operating point near the bias. With an ideal reference source the bias loop has no other DC path, and the search can diverge.
.nodeset v(VBN)=0.5 v(IREF)=0.5

* the stream at the legal levels
.include benches/stream.inc
bs IS 0 v = {lo} + ({hi} - {lo}) * v(FS)
bsn IS_N 0 v = {hi} - ({hi} - {lo}) * v(FS)
ba0 IA0 0 v = {lo} + ({hi} - {lo}) * v(FA0)
ba0n IA0_N 0 v = {hi} - ({hi} - {lo}) * v(FA0)
ba1 IA1 0 v = {lo} + ({hi} - {lo}) * v(FA1)
ba1n IA1_N 0 v = {hi} - ({hi} - {lo}) * v(FA1)

* select and data through buffers at the legal levels
xdrvs IS IS_N S S_N VBN VDD VSS ucml_buf_x1
xdrva0 IA0 IA0_N A0 A0_N VBN VDD VSS ucml_buf_x1
xdrva1 IA1 IA1_N A1 A1_N VBN VDD VSS ucml_buf_x1

* mux on its own VSS source, fan-out of one
xdut A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSSD ucml_mux2
xload Y Y_N W W_N VBN VDD VSS ucml_buf_x1

* load resistor of the drawn size, for Itail x RL of this corner
vrl RL 0 1
xrl RL 0 0 rppd w=0.8u l=4.4u

.control
* Take the static states from operating points on the dc values of the sources, with the input that is not
* selected opposite to the selected one. They are the plots op1 to op4.

* S = 0, Y = 1
op

* S = 0, Y = 0
alterparam sel = 0
alterparam bit0 = 0
alterparam bit1 = 1
reset
op

* S = 1, Y = 1
alterparam sel = 1
alterparam bit0 = 0
alterparam bit1 = 1
reset
op

* S = 1, Y = 0
alterparam sel = 1
alterparam bit0 = 1
alterparam bit1 = 0
reset
op

* collect the four states
let y_s0y1 = op1.v(Y)
let yn_s0y1 = op1.v(Y_N)
let i_s0y1 = op1.i(vssd)
let y_s0y0 = op2.v(Y)
let yn_s0y0 = op2.v(Y_N)
let i_s0y0 = op2.i(vssd)
let y_s1y1 = op3.v(Y)
let yn_s1y1 = op3.v(Y_N)
let i_s1y1 = op3.i(vssd)
let y_s1y0 = op4.v(Y)
let yn_s1y0 = op4.v(Y_N)
let i_s1y0 = op4.i(vssd)
let rl = -1 / op1.i(vrl)

* Divide each swing by the tail current of the state in which that pin is low, because that current sets its low level.
let swing_y_s0 = (y_s0y1 - y_s0y0) * 1000
let swing_yn_s0 = (yn_s0y0 - yn_s0y1) * 1000
let swing_y_s1 = (y_s1y1 - y_s1y0) * 1000
let swing_yn_s1 = (yn_s1y0 - yn_s1y1) * 1000
let ratio_y_s0 = swing_y_s0 / 1000 / (i_s0y0 * rl)
let ratio_yn_s0 = swing_yn_s0 / 1000 / (i_s0y1 * rl)
let ratio_y_s1 = swing_y_s1 / 1000 / (i_s1y0 * rl)
let ratio_yn_s1 = swing_yn_s1 / 1000 / (i_s1y1 * rl)

let itail_s0y0 = i_s0y0 * 1e6
let itail_s0y1 = i_s0y1 * 1e6
let itail_s1y0 = i_s1y0 * 1e6
let itail_s1y1 = i_s1y1 * 1e6

echo "rl_ohm = $&rl"
echo "swing_mv = $&swing_y_s0"
echo "swing_mv = $&swing_yn_s0"
echo "swing_mv = $&swing_y_s1"
echo "swing_mv = $&swing_yn_s1"
echo "swing_ratio = $&ratio_y_s0"
echo "swing_ratio = $&ratio_yn_s0"
echo "swing_ratio = $&ratio_y_s1"
echo "swing_ratio = $&ratio_yn_s1"
echo "itail_ua = $&itail_s0y0"
echo "itail_ua = $&itail_s0y1"
echo "itail_ua = $&itail_s1y0"
echo "itail_ua = $&itail_s1y1"

* Run the stream at each data rate and write the output and the select source for benches/mux2_rate.py, which
* reads this list of rates from the deck.
set rates = ( 2 3 4 5 6 7 8 )
set wr_singlescale
set wr_vecnames
foreach gbps $rates
  alterparam ut = {1n / $gbps}
  reset
  let step = 1e-9 / $gbps / 100
  let stop = 42e-9 / $gbps
  tran $&step $&stop 0 $&step
  wrdata mux2_rate_{$gbps}.txt v(y) v(y_n) v(is) v(is_n)
end
.endc
.end
