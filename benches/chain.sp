HOUND bias chain: tail currents against I_PTAT at every code, from the reference's PMOS mirror to the three tails

Vdd vdd 0 {vdd}
Vss vss 0 0

* I_PTAT (startup bench at tt, proportional to absolute temperature and to Cs) drawn from the mirror's diode
Vmeter pgate sink 0
Biptat sink 0 I=22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2

* hound_ref's mirror diode and its vbn leg, typed out with hound_ref's sizes: the switched-capacitor
* reference has no DC operating point, so its cell cannot be used here
Xmirror mirror_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xmirror_cascode pgate pgate mirror_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg_vbn leg_vbn_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xleg_vbn_cascode vbn pgate leg_vbn_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ladder, drive and vref at mid-rail as the op-amp and the divider hold them
Vref vref 0 {vdd/2}
Vdrive drive 0 {vdd/2}
* code from a swept source, so that one DC sweep steps every code; 8 at the operating point
Vcode code 0 8
Bt0 trim0 0 V={vdd}*(floor(v(code)+0.5)-2*floor((floor(v(code)+0.5))/2))
Bt1 trim1 0 V={vdd}*(floor((floor(v(code)+0.5))/2)-2*floor((floor(v(code)+0.5))/4))
Bt2 trim2 0 V={vdd}*(floor((floor(v(code)+0.5))/4)-2*floor((floor(v(code)+0.5))/8))
Bt3 trim3 0 V={vdd}*floor((floor(v(code)+0.5))/8)
* the ladder on its own supply: the pairs' loads carry the three tails, and nothing else in it draws from vdd
Vladder vdd_ladder 0 {vdd}
Xladder vdd_ladder vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

.control
save i(Vmeter) i(Vladder) v(vbn) v(xladder.tail1) v(xladder.p1low) v(xladder.dio)
op

* the mean of the three tails at code 8, from the ladder's supply current; device names do not survive extraction
let iptat = i(Vmeter)
let tail = -i(Vladder)/3
let ratio = tail / iptat
let tail_na = 1e9 * tail
let tail_mv = 1e3 * v(xladder.tail1)
let unit_vds_mv = 1e3 * v(xladder.p1low)
let diode_vds_mv = 1e3 * v(xladder.dio)
echo "ratio = $&ratio"
echo "tail_na = $&tail_na"
echo "tail_mv = $&tail_mv"
echo "unit_vds_mv = $&unit_vds_mv"
echo "diode_vds_mv = $&diode_vds_mv"

* every code, for the model
dc Vcode 0 15 1
let ratios = -i(Vladder)/3/i(Vmeter)
let ratio_code0 = ratios[0]
let ratio_code1 = ratios[1]
let ratio_code2 = ratios[2]
let ratio_code3 = ratios[3]
let ratio_code4 = ratios[4]
let ratio_code5 = ratios[5]
let ratio_code6 = ratios[6]
let ratio_code7 = ratios[7]
let ratio_code8 = ratios[8]
let ratio_code9 = ratios[9]
let ratio_code10 = ratios[10]
let ratio_code11 = ratios[11]
let ratio_code12 = ratios[12]
let ratio_code13 = ratios[13]
let ratio_code14 = ratios[14]
let ratio_code15 = ratios[15]
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code1 = $&ratio_code1"
echo "ratio_code2 = $&ratio_code2"
echo "ratio_code3 = $&ratio_code3"
echo "ratio_code4 = $&ratio_code4"
echo "ratio_code5 = $&ratio_code5"
echo "ratio_code6 = $&ratio_code6"
echo "ratio_code7 = $&ratio_code7"
echo "ratio_code8 = $&ratio_code8"
echo "ratio_code9 = $&ratio_code9"
echo "ratio_code10 = $&ratio_code10"
echo "ratio_code11 = $&ratio_code11"
echo "ratio_code12 = $&ratio_code12"
echo "ratio_code13 = $&ratio_code13"
echo "ratio_code14 = $&ratio_code14"
echo "ratio_code15 = $&ratio_code15"
.endc
.end
