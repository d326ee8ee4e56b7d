* buf_x1: swing, tail current and delay of ucml_buf_x1 driven by one and loaded by one
.param tedge = 30p
vdd VDD 0 {vdd}
vss VSS 0 0
vssd VSSD 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* Start the operating point near the bias. With an ideal reference source the bias loop has no other DC path, and the search can diverge.
.nodeset v(VBN)=0.5 v(IREF)=0.5

* inputs at the legal levels, one state for 2 ns each
va A 0 pulse({vdd - level_low} {vdd - level_high} 1n {tedge} {tedge} {2n - tedge} 4n)
van A_N 0 pulse({vdd - level_high} {vdd - level_low} 1n {tedge} {tedge} {2n - tedge} 4n)
xdrv A A_N Y Y_N VBN VDD VSS ucml_buf_x1
xdut Y Y_N Z Z_N VBN VDD VSSD ucml_buf_x1
xload Z Z_N W W_N VBN VDD VSS ucml_buf_x1

* load resistor of the drawn size, for Itail x RL of this corner
vrl RL 0 1
xrl RL 0 0 rppd w=0.8u l=4.4u

.control
tran 1p 5n
let din = v(Y) - v(Y_N)
let dout = v(Z) - v(Z_N)
meas tran zhigh find v(Z) at=2.9n
meas tran zlow find v(Z) at=4.9n
meas tran znhigh find v(Z_N) at=4.9n
meas tran znlow find v(Z_N) at=2.9n
meas tran ion find i(vssd) at=2.9n
meas tran ioff find i(vssd) at=4.9n
meas tran irl find i(vrl) at=2.9n
meas tran tin_r when din=0 rise=1
meas tran tout_r when dout=0 rise=1
meas tran tin_f when din=0 fall=1
meas tran tout_f when dout=0 fall=1
let rl = -1 / irl
let itail1 = ion
let itail0 = ioff
let swing_z = (zhigh - zlow) * 1000
let swing_zn = (znhigh - znlow) * 1000
let ratio_z = swing_z / 1000 / (itail1 * rl)
let ratio_zn = swing_zn / 1000 / (itail0 * rl)
let rise_ps = (tout_r - tin_r) * 1e12
let fall_ps = (tout_f - tin_f) * 1e12
let itail1_ua = itail1 * 1e6
let itail0_ua = itail0 * 1e6
echo "rl_ohm = $&rl"
echo "swing_mv = $&swing_z"
echo "swing_mv = $&swing_zn"
echo "swing_ratio = $&ratio_z"
echo "swing_ratio = $&ratio_zn"
echo "itail_ua = $&itail1_ua"
echo "itail_ua = $&itail0_ua"
echo "delay_ps = $&rise_ps"
echo "delay_ps = $&fall_ps"
.endc
.end
