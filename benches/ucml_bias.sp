* ucml_bias: VBN and the current of a mirrored x1 tail
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 50u
xbias IREF VBN VDD VSS ucml_bias

* mirrored x1 tail, drain held where a pair's common source sits
vtail TAIL 0 0.5
xmt1 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmt2 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmt3 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmt4 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

.control
op
let itail = -i(vtail) * 1e6
echo "vbn = $&v(VBN)"
echo "itail_ua = $&itail"
.endc
.end
