HOUND pair_df: one pseudo-resistor's describing function at 10 kHz, against the tanh of its DC curve

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd/2}

* vbn as in the ladder: I_PTAT (stand-in) into the ladder's diode; the pair's tail is the ladder's at code 8
.include benches/standin_bias.inc
.include benches/ladder_diode.inc

* pair under test, its node driven about vref
.param amp=0.01
Vnode node vref dc 0 sin(0 {amp} 10k)
* the current's fundamental, against sin and cos of the drive
Bsin isin 0 V=-i(Vnode)*sin(2*3.141592653589793*1e4*time)
Bcos icos 0 V=-i(Vnode)*cos(2*3.141592653589793*1e4*time)
X1 vdd vss vref node node vbn hound_pair


.control
* tanh fit: the full current from +-300 mV, the small-signal conductance from +-2 mV
dc Vnode -0.3 0.3 0.002
let inode = -i(Vnode)
meas dc ihigh find inode at=0.3
meas dc ilow find inode at=-0.3
meas dc iplus find inode at=0.002
meas dc iminus find inode at=-0.002
let isat = (ihigh - ilow)/2
let g0 = (iplus - iminus)/0.004
let vs = isat/g0
let vs_mv = 1e3*vs
echo "vs_mv = $&vs_mv"


* describing function at 10 kHz: the fundamental of the current over that of a sine of a times vs, against g0,
* and against the tanh's own describing function at the same a
* Vectors stay with the plot that made them, so vs and g0 travel as variables.
set vs_value = "$&vs"
set g0_value = "$&g0"
let amplitude = 0.5*$vs_value
set amp_value = "$&amplitude"
alterparam amp=$amp_value
reset
tran 0.2u 0.3m 0.1m 0.2u
meas tran fsin avg v(isin) from=0.1m to=0.3m
meas tran fcos avg v(icos) from=0.1m to=0.3m
let df_re_a0p5 = 2*fsin/($amp_value*$g0_value)
let df_im_a0p5 = 2*fcos/($amp_value*$g0_value)
echo "df_re_a0p5 = $&df_re_a0p5"
echo "df_im_a0p5 = $&df_im_a0p5"
let df_over_tanh_a0p5 = df_re_a0p5/0.942285656
echo "df_over_tanh_a0p5 = $&df_over_tanh_a0p5"
let amplitude = 1*$vs_value
set amp_value = "$&amplitude"
alterparam amp=$amp_value
reset
tran 0.2u 0.3m 0.1m 0.2u
meas tran fsin avg v(isin) from=0.1m to=0.3m
meas tran fcos avg v(icos) from=0.1m to=0.3m
let df_re_a1 = 2*fsin/($amp_value*$g0_value)
let df_im_a1 = 2*fcos/($amp_value*$g0_value)
echo "df_re_a1 = $&df_re_a1"
echo "df_im_a1 = $&df_im_a1"
let df_over_tanh_a1 = df_re_a1/0.811675685
echo "df_over_tanh_a1 = $&df_over_tanh_a1"
let amplitude = 2*$vs_value
set amp_value = "$&amplitude"
alterparam amp=$amp_value
reset
tran 0.2u 0.3m 0.1m 0.2u
meas tran fsin avg v(isin) from=0.1m to=0.3m
meas tran fcos avg v(icos) from=0.1m to=0.3m
let df_re_a2 = 2*fsin/($amp_value*$g0_value)
let df_im_a2 = 2*fcos/($amp_value*$g0_value)
echo "df_re_a2 = $&df_re_a2"
echo "df_im_a2 = $&df_im_a2"
let df_over_tanh_a2 = df_re_a2/0.558970919
echo "df_over_tanh_a2 = $&df_over_tanh_a2"
let amplitude = 3*$vs_value
set amp_value = "$&amplitude"
alterparam amp=$amp_value
reset
tran 0.2u 0.3m 0.1m 0.2u
meas tran fsin avg v(isin) from=0.1m to=0.3m
meas tran fcos avg v(icos) from=0.1m to=0.3m
let df_re_a3 = 2*fsin/($amp_value*$g0_value)
let df_im_a3 = 2*fcos/($amp_value*$g0_value)
echo "df_re_a3 = $&df_re_a3"
echo "df_im_a3 = $&df_im_a3"
let df_over_tanh_a3 = df_re_a3/0.402461858
echo "df_over_tanh_a3 = $&df_over_tanh_a3"

.endc
.end
