HOUND pair_iv: one pseudo-resistor's current against its node voltage at the code 8 tail, its admittance at 10 kHz, and the slope factors

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd/2}

* vbn as in the ladder: I_PTAT (stand-in) into the ladder's diode; the pair's tail is the ladder's at code 8
.include benches/standin_bias.inc
.include benches/ladder_diode.inc

* pair under test, its node driven about vref
Vnode node vref dc 0 ac 1
X1 vdd vss vref node node vbn hound_pair

* slope factor: the reference's 10/4 unit and one pair finger at I_PTAT, swept by a factor of 1.5
Vscale scale 0 dc 1
Bunit vdd nunit I=v(scale)*22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
XMunit nunit nunit vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
Bfinger vdd nfinger I=v(scale)*0.4167*22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
XMfinger nfinger nfinger vss vss sky130_fd_pr__nfet_01v8 w=4.165 l=4 as=1.2078 ad=1.2078 ps=8.91 pd=8.91
Btemp temp 0 V=temper

.control
* tanh fit: the full current from +-300 mV, the small-signal conductance from +-2 mV
dc Vnode -0.3 0.3 0.002
let ut = 1.380649e-23*(v(temp)[0]+273.15)/1.602176634e-19
let inode = -i(Vnode)
meas dc ihigh find inode at=0.3
meas dc ilow find inode at=-0.3
meas dc iplus find inode at=0.002
meas dc iminus find inode at=-0.002
meas dc izero find inode at=0
let isat = (ihigh - ilow)/2
let g0 = (iplus - iminus)/0.004
let vs = isat/g0
let n_pair = vs/(2*ut)
let isat_na = 1e9*isat
let vs_mv = 1e3*vs
let r_mohm = 1e-6/g0
let offset_na = 1e9*izero
echo "isat_na = $&isat_na"
echo "vs_mv = $&vs_mv"
echo "r_mohm = $&r_mohm"
echo "n_pair = $&n_pair"
echo "offset_na = $&offset_na"

* departure from the tanh at one and two times vs, in percent of isat
let vone = vs
let vtwo = 2*vs
meas dc ione find inode at=vone
meas dc itwo find inode at=vtwo
let tanh_one_pct = 100*(ione - izero - isat*0.7615941559557649)/isat
let tanh_two_pct = 100*(itwo - izero - isat*0.9640275800758169)/isat
echo "tanh_one_pct = $&tanh_one_pct"
echo "tanh_two_pct = $&tanh_two_pct"

* admittance at 10 kHz about vref
ac lin 1 10k 10k
let y = -i(Vnode)
let phase_deg = 180/pi*cph(y)
let g_ac = real(y)
let r_ac_mohm = 1e-6/g_ac
echo "phase_deg = $&phase_deg"
echo "r_ac_mohm = $&r_ac_mohm"

* slope factors from the gate voltage over a current ratio of 1.5
dc Vscale 0.8 1.2 0.4
let ut = 1.380649e-23*(v(temp)[0]+273.15)/1.602176634e-19
let n_unit = (v(nunit)[1] - v(nunit)[0])/(ut*ln(1.5))
let n_finger = (v(nfinger)[1] - v(nfinger)[0])/(ut*ln(1.5))
echo "n_unit = $&n_unit"
echo "n_finger = $&n_finger"
.endc
.end
