* kit: ucml cells beside sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1 under the same corner, ramps and loads
* The delay rows set cload with `at`. Those runs measure the delay of every edge with cload on every output, and
* the supply power of each cell with every output bit toggling at 1, 2 and 4 Gb/s. The rate rows set no cload. That
* run writes the waveforms from which python3 benches/kit_rate.py judges the serial rates of both muxes and the
* toggle rates of ucml_buf_x1 and ucml_latch.
.param cload = 0
.param tramp = 30p
.param tedge = {tramp / 0.6}
.param hi = {vdd - level_high} lo = {vdd - level_low}

* slot width of the rate runs, set for each rate below, and the inputs of their operating points
.param ut = 125p sel = 0 bit0 = 1 bit1 = 0

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* Start the operating point near the bias. With an ideal reference source the bias loop has no other DC path, and the search can diverge.
.nodeset v(VBN)=0.5 v(IREF)=0.5

* Each cell under test has a supply source of its own: the VSS of a ucml cell carries its tail current, the VDD
* of a kit cell its supply current.
vsub VSSUB 0 0
vsul VSSUL 0 0
vsum VSSUM 0 0
vdkb VDDKB 0 {vdd}
vdkl VDDKL 0 {vdd}
vdkm VDDKM 0 {vdd}

* Every input is driven from a fraction F of the way from its low level to its high one: a ucml pin at
* lo + F (hi - lo) and its partner at hi - F (hi - lo), a kit pin at F vdd. Both see the same ramp, which crosses its
* middle where F crosses 0.5, each kit output is watched against half the supply and
* each ucml output pair by its difference.
.func ucml(f) {lo + f * (hi - lo)}
.func ucmln(f) {hi - f * (hi - lo)}
bkbh KBH 0 v = v(KBX) - {vdd / 2}
bklh KLH 0 v = v(KLQ) - {vdd / 2}
bkmh KMH 0 v = v(KMX) - {vdd / 2}
bubd UBD 0 v = v(UBY) - v(UBY_N)
buld ULD 0 v = v(ULQ) - v(ULQ_N)
bumd UMD 0 v = v(UMY) - v(UMY_N)

.if (cload > 0)

vmode MODE 0 1

* ramp ends around time t
.func rb(t) {t - tedge / 2}
.func re(t) {t + tedge / 2}

* Delay edges, 2 ns apart. Buffers: A rises at 2 ns and falls at 4 ns.
vfad FAD 0 pwl(0 0 {rb(2n)} 0 {re(2n)} 1 {rb(4n)} 1 {re(4n)} 0)

* Latches: transparent with D = 0, holding from 1 ns while D rises at 2 ns, Q rises when CLK rises at 3 ns; holding
* from 5 ns while D falls at 6 ns, Q falls when CLK rises at 7 ns; holding from 9 ns.
vfdd FDD 0 pwl(0 0 {rb(2n)} 0 {re(2n)} 1 {rb(6n)} 1 {re(6n)} 0)
vfcd FCD 0 pwl(0 1 {rb(1n)} 1 {re(1n)} 0 {rb(3n)} 0 {re(3n)} 1 {rb(5n)} 1 {re(5n)} 0 {rb(7n)} 0 {re(7n)} 1
+ {rb(9n)} 1 {re(9n)} 0)

* Muxes: with S = 0 and A1 = 0, A0 rises at 2 ns and falls at 4 ns. A1 rises at 5 ns, and A0 rises at 6 ns and
* falls at 8 ns. S rises at 10 ns (Y rises) and falls at 12 ns (Y falls). A1 falls at 13 ns, S rises at 14 ns, A0
* rises at 15 ns, and S falls at 16 ns (Y rises), rises at 18 ns (Y falls) and falls at 19 ns.
vfa0d FA0D 0 pwl(0 0 {rb(2n)} 0 {re(2n)} 1 {rb(4n)} 1 {re(4n)} 0 {rb(6n)} 0 {re(6n)} 1 {rb(8n)} 1 {re(8n)} 0
+ {rb(15n)} 0 {re(15n)} 1)
vfa1d FA1D 0 pwl(0 0 {rb(5n)} 0 {re(5n)} 1 {rb(13n)} 1 {re(13n)} 0)
vfsd FSD 0 pwl(0 0 {rb(10n)} 0 {re(10n)} 1 {rb(12n)} 1 {re(12n)} 0 {rb(14n)} 0 {re(14n)} 1 {rb(16n)} 1 {re(16n)} 0
+ {rb(18n)} 0 {re(18n)} 1 {rb(19n)} 1 {re(19n)} 0)

* Power: from 20, 30 and 36 ns, eight bits at 1, 2 and 4 Gb/s with every output bit toggling. The buffer's A
* toggles every bit; the latch's CLK runs at one cycle a bit and its D toggles in the middle of every hold; the
* mux's S toggles every bit with A0 = 1 and A1 = 0.
.func bit(r) {1n / r}
vfap1 FAP1 0 pulse(0 1 {rb(20n)} {tedge} {tedge} {bit(1) - tedge} {2 * bit(1)} 4)
vfap2 FAP2 0 pulse(0 1 {rb(30n)} {tedge} {tedge} {bit(2) - tedge} {2 * bit(2)} 4)
vfap4 FAP4 0 pulse(0 1 {rb(36n)} {tedge} {tedge} {bit(4) - tedge} {2 * bit(4)} 4)
vfcp1 FCP1 0 pulse(0 1 {rb(20n)} {tedge} {tedge} {bit(1) / 2 - tedge} {bit(1)} 8)
vfcp2 FCP2 0 pulse(0 1 {rb(30n)} {tedge} {tedge} {bit(2) / 2 - tedge} {bit(2)} 8)
vfcp4 FCP4 0 pulse(0 1 {rb(36n)} {tedge} {tedge} {bit(4) / 2 - tedge} {bit(4)} 8)
vfdp1 FDP1 0 pulse(0 1 {rb(20n + 0.75 * bit(1))} {tedge} {tedge} {bit(1) - tedge} {2 * bit(1)} 4)
vfdp2 FDP2 0 pulse(0 1 {rb(30n + 0.75 * bit(2))} {tedge} {tedge} {bit(2) - tedge} {2 * bit(2)} 4)
vfdp4 FDP4 0 pulse(0 1 {rb(36n + 0.75 * bit(4))} {tedge} {tedge} {bit(4) - tedge} {2 * bit(4)} 4)

bfa FA 0 v = v(FAD) + v(FAP1) + v(FAP2) + v(FAP4)
bfd FD 0 v = v(FDD) + v(FDP1) + v(FDP2) + v(FDP4)
bfc FC 0 v = v(FCD) + v(FCP1) + v(FCP2) + v(FCP4)
bfa0 FA0 0 v = v(FA0D)
bfa1 FA1 0 v = v(FA1D)
bfs FS 0 v = v(FSD) + v(FAP1) + v(FAP2) + v(FAP4)

* ucml cells driven from ideal sources at the legal levels
bua UA 0 v = ucml(v(FA))
buan UA_N 0 v = ucmln(v(FA))
bud UD 0 v = ucml(v(FD))
budn UD_N 0 v = ucmln(v(FD))
buc UC 0 v = ucml(v(FC))
bucn UC_N 0 v = ucmln(v(FC))
bua0 UA0 0 v = ucml(v(FA0))
bua0n UA0_N 0 v = ucmln(v(FA0))
bua1 UA1 0 v = ucml(v(FA1))
bua1n UA1_N 0 v = ucmln(v(FA1))
bus US 0 v = ucml(v(FS))
busn US_N 0 v = ucmln(v(FS))
xub UA UA_N UBY UBY_N VBN VDD VSSUB ucml_buf_x1
xul UD UD_N UC UC_N ULQ ULQ_N VBN VDD VSSUL ucml_latch
xum UA0 UA0_N UA1 UA1_N US US_N UMY UMY_N VBN VDD VSSUM ucml_mux2
cuby UBY 0 {cload}
cubyn UBY_N 0 {cload}
culq ULQ 0 {cload}
culqn ULQ_N 0 {cload}
cumy UMY 0 {cload}
cumyn UMY_N 0 {cload}

* kit cells driven rail to rail
bka KA 0 v = {vdd} * v(FA)
bkd KD 0 v = {vdd} * v(FD)
bkc KC 0 v = {vdd} * v(FC)
bka0 KA0 0 v = {vdd} * v(FA0)
bka1 KA1 0 v = {vdd} * v(FA1)
bks KS 0 v = {vdd} * v(FS)
xkb KBX KA VDDKB VSS sg13g2_buf_1
xkl KLQ KD KC VDDKL VSS sg13g2_dlhq_1
xkm KMX KA0 KA1 KS VDDKM VSS sg13g2_mux2_1
ckbx KBX 0 {cload}
cklq KLQ 0 {cload}
ckmx KMX 0 {cload}

.else

vmode MODE 0 0

* The stream of the mux2 bench, and the same stream as an ideal mux of it, which changes at the start of each slot
.include benches/stream.inc
bfstream FST 0 v = v(FA0) + v(FS) * (v(FA1) - v(FA0))

* The latch clock runs at one cycle a slot: transparent in the middle half of each slot, holding while the data
* changes at the start of the next. Above 10 Gb/s its ramps leave no flat top.
vfc FC 0 dc 1 pulse(0 1 {ut / 4 - tedge / 2} {tedge} {tedge} {max(ut / 2 - tedge, 1p)} {ut})
vhalf HALF 0 0.5

* Serial rate: both muxes from ideal sources, each with one buffer of its own library on its output
bus US 0 v = ucml(v(FS))
busn US_N 0 v = ucmln(v(FS))
bua0 UA0 0 v = ucml(v(FA0))
bua0n UA0_N 0 v = ucmln(v(FA0))
bua1 UA1 0 v = ucml(v(FA1))
bua1n UA1_N 0 v = ucmln(v(FA1))
xum UA0 UA0_N UA1 UA1_N US US_N UMY UMY_N VBN VDD VSSUM ucml_mux2
xuml UMY UMY_N UMW UMW_N VBN VDD VSS ucml_buf_x1
bks KS 0 v = {vdd} * v(FS)
bka0 KA0 0 v = {vdd} * v(FA0)
bka1 KA1 0 v = {vdd} * v(FA1)
xkm KMX KA0 KA1 KS VDDKM VSS sg13g2_mux2_1
xkml KMW KMX VDD VSS sg13g2_buf_1

* Toggle rate: ucml_buf_x1 and ucml_latch driven by ucml_buf_x1 at the legal levels, each with a fan-out of one
btd TD 0 v = ucml(v(FST))
btdn TD_N 0 v = ucmln(v(FST))
btc TC 0 v = ucml(v(FC))
btcn TC_N 0 v = ucmln(v(FC))
xtdb TD TD_N UA UA_N VBN VDD VSS ucml_buf_x1
xub UA UA_N UBY UBY_N VBN VDD VSSUB ucml_buf_x1
xubl UBY UBY_N UBW UBW_N VBN VDD VSS ucml_buf_x1
xtdl TD TD_N UD UD_N VBN VDD VSS ucml_buf_x1
xtcl TC TC_N UC UC_N VBN VDD VSS ucml_buf_x1
xul UD UD_N UC UC_N ULQ ULQ_N VBN VDD VSSUL ucml_latch
xull ULQ ULQ_N ULW ULW_N VBN VDD VSS ucml_buf_x1

* The other kit cells are not in the rate runs, so their outputs are tied to half the supply there
vkbx KBX 0 {vdd / 2}
vklq KLQ 0 {vdd / 2}

.endif

.control
op
let mode = v(MODE)
if mode > 0.5

* Static tail of each ucml cell at the operating point
let iub0 = i(vsub)
let iul0 = i(vsul)
let ium0 = i(vsum)
set iub0 = "$&iub0"
set iul0 = "$&iul0"
set ium0 = "$&ium0"

* Each ucml output is timed where it crosses the middle of its own swing, the common level of the pair at rest
let ubrest = (v(UBY) + v(UBY_N)) / 2
set ubmid = "$&ubrest"
let ulrest = (v(ULQ) + v(ULQ_N)) / 2
set ulmid = "$&ulrest"
let umrest = (v(UMY) + v(UMY_N)) / 2
set ummid = "$&umrest"
tran 2p 40n 0 10p

* Delay of each edge from the middle of its input ramp, at F = 0.5. The ucml names ending in n time the partner pin,
* and the mux names with 1 time A0 while A1 = 1.
meas tran ub_r trig v(FA) val=0.5 td=1.5n rise=1 targ v(UBY) val=$ubmid td=1.5n rise=1
meas tran ub_rn trig v(FA) val=0.5 td=1.5n rise=1 targ v(UBY_N) val=$ubmid td=1.5n fall=1
meas tran ub_f trig v(FA) val=0.5 td=3.5n fall=1 targ v(UBY) val=$ubmid td=3.5n fall=1
meas tran ub_fn trig v(FA) val=0.5 td=3.5n fall=1 targ v(UBY_N) val=$ubmid td=3.5n rise=1
meas tran kb_r trig v(FA) val=0.5 td=1.5n rise=1 targ v(KBH) val=0 td=1.5n rise=1
meas tran kb_f trig v(FA) val=0.5 td=3.5n fall=1 targ v(KBH) val=0 td=3.5n fall=1
meas tran ul_r trig v(FC) val=0.5 td=2.5n rise=1 targ v(ULQ) val=$ulmid td=2.5n rise=1
meas tran ul_rn trig v(FC) val=0.5 td=2.5n rise=1 targ v(ULQ_N) val=$ulmid td=2.5n fall=1
meas tran ul_f trig v(FC) val=0.5 td=6.5n rise=1 targ v(ULQ) val=$ulmid td=6.5n fall=1
meas tran ul_fn trig v(FC) val=0.5 td=6.5n rise=1 targ v(ULQ_N) val=$ulmid td=6.5n rise=1
meas tran kl_r trig v(FC) val=0.5 td=2.5n rise=1 targ v(KLH) val=0 td=2.5n rise=1
meas tran kl_f trig v(FC) val=0.5 td=6.5n rise=1 targ v(KLH) val=0 td=6.5n fall=1
meas tran umd_r trig v(FA0) val=0.5 td=1.5n rise=1 targ v(UMY) val=$ummid td=1.5n rise=1
meas tran umd_rn trig v(FA0) val=0.5 td=1.5n rise=1 targ v(UMY_N) val=$ummid td=1.5n fall=1
meas tran umd_f trig v(FA0) val=0.5 td=3.5n fall=1 targ v(UMY) val=$ummid td=3.5n fall=1
meas tran umd_fn trig v(FA0) val=0.5 td=3.5n fall=1 targ v(UMY_N) val=$ummid td=3.5n rise=1
meas tran kmd_r trig v(FA0) val=0.5 td=1.5n rise=1 targ v(KMH) val=0 td=1.5n rise=1
meas tran kmd_f trig v(FA0) val=0.5 td=3.5n fall=1 targ v(KMH) val=0 td=3.5n fall=1
meas tran umd1_r trig v(FA0) val=0.5 td=5.5n rise=1 targ v(UMY) val=$ummid td=5.5n rise=1
meas tran umd1_rn trig v(FA0) val=0.5 td=5.5n rise=1 targ v(UMY_N) val=$ummid td=5.5n fall=1
meas tran umd1_f trig v(FA0) val=0.5 td=7.5n fall=1 targ v(UMY) val=$ummid td=7.5n fall=1
meas tran umd1_fn trig v(FA0) val=0.5 td=7.5n fall=1 targ v(UMY_N) val=$ummid td=7.5n rise=1
meas tran kmd1_r trig v(FA0) val=0.5 td=5.5n rise=1 targ v(KMH) val=0 td=5.5n rise=1
meas tran kmd1_f trig v(FA0) val=0.5 td=7.5n fall=1 targ v(KMH) val=0 td=7.5n fall=1
meas tran ums_rr trig v(FS) val=0.5 td=9.5n rise=1 targ v(UMY) val=$ummid td=9.5n rise=1
meas tran ums_rrn trig v(FS) val=0.5 td=9.5n rise=1 targ v(UMY_N) val=$ummid td=9.5n fall=1
meas tran ums_ff trig v(FS) val=0.5 td=11.5n fall=1 targ v(UMY) val=$ummid td=11.5n fall=1
meas tran ums_ffn trig v(FS) val=0.5 td=11.5n fall=1 targ v(UMY_N) val=$ummid td=11.5n rise=1
meas tran ums_fr trig v(FS) val=0.5 td=15.5n fall=1 targ v(UMY) val=$ummid td=15.5n rise=1
meas tran ums_frn trig v(FS) val=0.5 td=15.5n fall=1 targ v(UMY_N) val=$ummid td=15.5n fall=1
meas tran ums_rf trig v(FS) val=0.5 td=17.5n rise=1 targ v(UMY) val=$ummid td=17.5n fall=1
meas tran ums_rfn trig v(FS) val=0.5 td=17.5n rise=1 targ v(UMY_N) val=$ummid td=17.5n rise=1
meas tran kms_rr trig v(FS) val=0.5 td=9.5n rise=1 targ v(KMH) val=0 td=9.5n rise=1
meas tran kms_ff trig v(FS) val=0.5 td=11.5n fall=1 targ v(KMH) val=0 td=11.5n fall=1
meas tran kms_fr trig v(FS) val=0.5 td=15.5n fall=1 targ v(KMH) val=0 td=15.5n rise=1
meas tran kms_rf trig v(FS) val=0.5 td=17.5n rise=1 targ v(KMH) val=0 td=17.5n fall=1

* Supply current over three whole cycles of each power run, from the middle of its second bit
meas tran iub1 avg i(vsub) from=21.5n to=27.5n
meas tran iul1 avg i(vsul) from=21.875n to=27.875n
meas tran ium1 avg i(vsum) from=21.5n to=27.5n
meas tran ikb1 avg i(vdkb) from=21.5n to=27.5n
meas tran ikl1 avg i(vdkl) from=21.875n to=27.875n
meas tran ikm1 avg i(vdkm) from=21.5n to=27.5n
meas tran iub2 avg i(vsub) from=30.75n to=33.75n
meas tran iul2 avg i(vsul) from=30.9375n to=33.9375n
meas tran ium2 avg i(vsum) from=30.75n to=33.75n
meas tran ikb2 avg i(vdkb) from=30.75n to=33.75n
meas tran ikl2 avg i(vdkl) from=30.9375n to=33.9375n
meas tran ikm2 avg i(vdkm) from=30.75n to=33.75n
meas tran iub4 avg i(vsub) from=36.375n to=37.875n
meas tran iul4 avg i(vsul) from=36.46875n to=37.96875n
meas tran ium4 avg i(vsum) from=36.375n to=37.875n
meas tran ikb4 avg i(vdkb) from=36.375n to=37.875n
meas tran ikl4 avg i(vdkl) from=36.46875n to=37.96875n
meas tran ikm4 avg i(vdkm) from=36.375n to=37.875n

* Last output crossing of each power run: eight for eight toggling bits, seven for a latch, whose first D change
* waits for the second clock. It must come before the next run starts.
meas tran tub1 when v(UBD)=0 td=20n cross=8
meas tran tul1 when v(ULD)=0 td=20n cross=7
meas tran tum1 when v(UMD)=0 td=20n cross=8
meas tran tkb1 when v(KBH)=0 td=20n cross=8
meas tran tkl1 when v(KLH)=0 td=20n cross=7
meas tran tkm1 when v(KMH)=0 td=20n cross=8
meas tran tub2 when v(UBD)=0 td=30n cross=8
meas tran tul2 when v(ULD)=0 td=30n cross=7
meas tran tum2 when v(UMD)=0 td=30n cross=8
meas tran tkb2 when v(KBH)=0 td=30n cross=8
meas tran tkl2 when v(KLH)=0 td=30n cross=7
meas tran tkm2 when v(KMH)=0 td=30n cross=8
meas tran tub4 when v(UBD)=0 td=36n cross=8
meas tran tul4 when v(ULD)=0 td=36n cross=7
meas tran tum4 when v(UMD)=0 td=36n cross=8
meas tran tkb4 when v(KBH)=0 td=36n cross=8
meas tran tkl4 when v(KLH)=0 td=36n cross=7
meas tran tkm4 when v(KMH)=0 td=36n cross=8

* Raw values for benches/kit.py, which prints the figures
echo "kit_raw mode delay"
echo "kit_raw iub0 $iub0"
echo "kit_raw iul0 $iul0"
echo "kit_raw ium0 $ium0"
echo "kit_raw ub_r $&ub_r"
echo "kit_raw ub_rn $&ub_rn"
echo "kit_raw ub_f $&ub_f"
echo "kit_raw ub_fn $&ub_fn"
echo "kit_raw kb_r $&kb_r"
echo "kit_raw kb_f $&kb_f"
echo "kit_raw ul_r $&ul_r"
echo "kit_raw ul_rn $&ul_rn"
echo "kit_raw ul_f $&ul_f"
echo "kit_raw ul_fn $&ul_fn"
echo "kit_raw kl_r $&kl_r"
echo "kit_raw kl_f $&kl_f"
echo "kit_raw umd_r $&umd_r"
echo "kit_raw umd_rn $&umd_rn"
echo "kit_raw umd_f $&umd_f"
echo "kit_raw umd_fn $&umd_fn"
echo "kit_raw kmd_r $&kmd_r"
echo "kit_raw kmd_f $&kmd_f"
echo "kit_raw umd1_r $&umd1_r"
echo "kit_raw umd1_rn $&umd1_rn"
echo "kit_raw umd1_f $&umd1_f"
echo "kit_raw umd1_fn $&umd1_fn"
echo "kit_raw kmd1_r $&kmd1_r"
echo "kit_raw kmd1_f $&kmd1_f"
echo "kit_raw ums_rr $&ums_rr"
echo "kit_raw ums_rrn $&ums_rrn"
echo "kit_raw ums_ff $&ums_ff"
echo "kit_raw ums_ffn $&ums_ffn"
echo "kit_raw ums_fr $&ums_fr"
echo "kit_raw ums_frn $&ums_frn"
echo "kit_raw ums_rf $&ums_rf"
echo "kit_raw ums_rfn $&ums_rfn"
echo "kit_raw kms_rr $&kms_rr"
echo "kit_raw kms_ff $&kms_ff"
echo "kit_raw kms_fr $&kms_fr"
echo "kit_raw kms_rf $&kms_rf"
echo "kit_raw iub1 $&iub1"
echo "kit_raw iul1 $&iul1"
echo "kit_raw ium1 $&ium1"
echo "kit_raw ikb1 $&ikb1"
echo "kit_raw ikl1 $&ikl1"
echo "kit_raw ikm1 $&ikm1"
echo "kit_raw iub2 $&iub2"
echo "kit_raw iul2 $&iul2"
echo "kit_raw ium2 $&ium2"
echo "kit_raw ikb2 $&ikb2"
echo "kit_raw ikl2 $&ikl2"
echo "kit_raw ikm2 $&ikm2"
echo "kit_raw iub4 $&iub4"
echo "kit_raw iul4 $&iul4"
echo "kit_raw ium4 $&ium4"
echo "kit_raw ikb4 $&ikb4"
echo "kit_raw ikl4 $&ikl4"
echo "kit_raw ikm4 $&ikm4"
echo "kit_raw tub1 $&tub1"
echo "kit_raw tul1 $&tul1"
echo "kit_raw tum1 $&tum1"
echo "kit_raw tkb1 $&tkb1"
echo "kit_raw tkl1 $&tkl1"
echo "kit_raw tkm1 $&tkm1"
echo "kit_raw tub2 $&tub2"
echo "kit_raw tul2 $&tul2"
echo "kit_raw tum2 $&tum2"
echo "kit_raw tkb2 $&tkb2"
echo "kit_raw tkl2 $&tkl2"
echo "kit_raw tkm2 $&tkm2"
echo "kit_raw tub4 $&tub4"
echo "kit_raw tul4 $&tul4"
echo "kit_raw tum4 $&tum4"
echo "kit_raw tkb4 $&tkb4"
echo "kit_raw tkl4 $&tkl4"
echo "kit_raw tkm4 $&tkm4"

else

* Static levels of both muxes' outputs, Y = 1 and then Y = 0 with S = 0, from the dc values of the sources
echo "kit_raw mode rate"
echo "kit_raw ucml_mux2_high $&v(UMD)"
echo "kit_raw kit_mux2_high $&v(KMX)"
alterparam sel = 0
alterparam bit0 = 0
alterparam bit1 = 1
reset
op
echo "kit_raw ucml_mux2_low $&v(UMD)"
echo "kit_raw kit_mux2_low $&v(KMX)"

* Run the stream at each rate and write the outputs and the select fraction for benches/kit.py, which reads this
* list of rates from the deck
set rates = ( 2 3 4 5 6 7 8 9 10 12 16 )
set wr_singlescale
set wr_vecnames
foreach gbps $rates
  alterparam ut = {1n / $gbps}
  reset
  let step = 1e-9 / $gbps / 30
  let stop = 42e-9 / $gbps
  tran $&step $&stop 0 $&step
  wrdata kit_rate_{$gbps}.txt v(fs) v(half) v(umd) v(kmx) v(ubd) v(uld)
end

end
.endc
.end
