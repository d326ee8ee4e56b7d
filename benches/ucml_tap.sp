* tap: DC current between VDD, VSS and VBN, and the capacitance that ucml_tap adds to VBN
vdd VDD 0 {vdd}
vss VSS 0 0
vbn VBN 0 dc 0.5 ac 1
xtap VBN VDD VSS ucml_tap

.control
* Print each current under one name at three VBN levels, so that every value is judged and a path that conducts only near one rail shows too
* Read the supply from a first operating point
op
let supply = v(VDD)
foreach level 0.5 $&supply 0
  alter vbn dc = $level
  op
  let ivdd = abs(i(vdd)) * 1e9
  let ivss = abs(i(vss)) * 1e9
  let ivbn = abs(i(vbn)) * 1e9
  echo "ivdd_na = $&ivdd"
  echo "ivss_na = $&ivss"
  echo "ivbn_na = $&ivbn"
end

* capacitance on VBN from the AC current at one frequency, VBN back at its bias
alter vbn dc = 0.5
ac lin 1 1meg 1meg
let cvbn = -imag(i(vbn)) / (2 * pi * frequency) * 1e15
echo "cvbn_ff = $&cvbn"
.endc
.end
