* bias: VBN, the tail current of a ucml_buf_x1, its gm/Id and the loss of a strike on IREF and on the replica node
.param q = 30f tr = 30p tf = 150p
vdd VDD 0 {vdd}
vss VSS 0 0
vssd VSSD 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* Start the operating point near the bias. With an ideal reference source the bias loop has no other DC path, and the search can diverge.
.nodeset v(VBN)=0.5 v(IREF)=0.5

* one buffer at the legal levels, its tail on its own VSS source
vin A 0 {vdd - level_high}
vinn A_N 0 {vdd - level_low}
xbuf A A_N Y Y_N VBN VDD VSSD ucml_buf_x1

* strikes drawn out of the struck node into VSS, on IREF at 1 ns and on the replica node at 21 ns
bstrike_iref IREF VSS i = time > 1n ? q / (tf - tr) * (exp(-(time - 1n) / tf) - exp(-(time - 1n) / tr)) : 0
bstrike_x xbias.X VSS i = time > 21n ? q / (tf - tr) * (exp(-(time - 21n) / tf) - exp(-(time - 21n) / tr)) : 0

.control
op
let vbn = v(VBN)
let itail = i(vssd) * 1e6
echo "vbn = $&vbn"
echo "itail_ua = $&itail"

* tail current with its VSS 5 mV above the bias cell's, the drop budget at the middle of a slice
alter vssd dc = 0.005
op
let shifted = i(vssd) * 1e6
let gm_id = (op1.itail - shifted) / op1.itail / 0.005
echo "tail_gm_id = $&gm_id"
echo "far_itail_ua = $&shifted"
alter vssd dc = 0

* buffer differential through both strikes
tran 2p 40n
let diff = v(Y) - v(Y_N)
meas tran held_iref find diff at=0.9n
meas tran least_iref min diff from=1n to=20n
meas tran held_x find diff at=20.9n
meas tran least_x min diff from=21n to=40n
let loss_iref = 100 * (1 - least_iref / held_iref)
let loss_x = 100 * (1 - least_x / held_x)
echo "iref_strike_loss_pct = $&loss_iref"
echo "replica_strike_loss_pct = $&loss_x"
.endc
.end
