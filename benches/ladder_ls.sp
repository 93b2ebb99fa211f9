HOUND ladder_ls: the ladder at code 8 driven by a large sine and its third harmonic, fundamentals at every node

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* code 8
Vt3 trim3 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* vref from the divider; drive swings about vref, through 1 kohm
Xdiv vdd vss run vref hound_divider
Edrive dsource dls vref 0 1

* a sine of ls_amp at ls_freq, with a third harmonic of ls_third at ls_third_deg; the model runs the bench at a
* first guess and again at the loop's own operating point and harmonic
.param ls_amp=0.5 ls_freq=10k ls_third=0 ls_third_deg=0
Bls dls 0 V={ls_amp}*sin(2*pi*{ls_freq}*time) + {ls_third}*sin(6*pi*{ls_freq}*time + {ls_third_deg}*pi/180)
Bfreq nfreq 0 V={ls_freq}
* each node's product with the sine and cosine at ls_freq, whose means are its fundamental; vref's DC level is
* held for the run by a slow filter and taken off first, because the window is a whole number of periods only to
* within a time step
Rlevel vref vlevel 1G
Clevel vlevel 0 1n
Bs_drive s_drive 0 V=(v(drive)-v(vlevel))*sin(2*pi*{ls_freq}*time)
Bc_drive c_drive 0 V=(v(drive)-v(vlevel))*cos(2*pi*{ls_freq}*time)
Bs_x1 s_x1 0 V=(v(n1)-v(vlevel))*sin(2*pi*{ls_freq}*time)
Bc_x1 c_x1 0 V=(v(n1)-v(vlevel))*cos(2*pi*{ls_freq}*time)
Bs_x2 s_x2 0 V=(v(n2)-v(vlevel))*sin(2*pi*{ls_freq}*time)
Bc_x2 c_x2 0 V=(v(n2)-v(vlevel))*cos(2*pi*{ls_freq}*time)
Bs_x3 s_x3 0 V=(v(node3)-v(vlevel))*sin(2*pi*{ls_freq}*time)
Bc_x3 c_x3 0 V=(v(node3)-v(vlevel))*cos(2*pi*{ls_freq}*time)
Bs_xref s_xref 0 V=(v(vref)-v(vlevel))*sin(2*pi*{ls_freq}*time)
Bc_xref c_xref 0 V=(v(vref)-v(vlevel))*cos(2*pi*{ls_freq}*time)
Rdrive dsource drive 1k
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

* next stage: the followers, as ip/hound.spice connects them
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Cwnode3 node3 vss 15f
Cwvf vf vss 20f

.control
* two whole periods from 0.3 ms; the run covers them down to 5 kHz
tran 0.5u 0.7m 0.2m 0.5u
let window_end = 0.3m + 2/v(nfreq)[0]
meas tran ls_drive_sin avg v(s_drive) from=0.3m to=$&window_end
meas tran ls_drive_cos avg v(c_drive) from=0.3m to=$&window_end
meas tran ls_x1_sin avg v(s_x1) from=0.3m to=$&window_end
meas tran ls_x1_cos avg v(c_x1) from=0.3m to=$&window_end
meas tran ls_x2_sin avg v(s_x2) from=0.3m to=$&window_end
meas tran ls_x2_cos avg v(c_x2) from=0.3m to=$&window_end
meas tran ls_x3_sin avg v(s_x3) from=0.3m to=$&window_end
meas tran ls_x3_cos avg v(c_x3) from=0.3m to=$&window_end
meas tran ls_xref_sin avg v(s_xref) from=0.3m to=$&window_end
meas tran ls_xref_cos avg v(c_xref) from=0.3m to=$&window_end
let ls_drive_sin = 2*ls_drive_sin
let ls_drive_cos = 2*ls_drive_cos
let ls_x1_sin = 2*ls_x1_sin
let ls_x1_cos = 2*ls_x1_cos
let ls_x2_sin = 2*ls_x2_sin
let ls_x2_cos = 2*ls_x2_cos
let ls_x3_sin = 2*ls_x3_sin
let ls_x3_cos = 2*ls_x3_cos
let ls_xref_sin = 2*ls_xref_sin
let ls_xref_cos = 2*ls_xref_cos
echo "ls_drive_sin = $&ls_drive_sin"
echo "ls_drive_cos = $&ls_drive_cos"
echo "ls_x1_sin = $&ls_x1_sin"
echo "ls_x1_cos = $&ls_x1_cos"
echo "ls_x2_sin = $&ls_x2_sin"
echo "ls_x2_cos = $&ls_x2_cos"
echo "ls_x3_sin = $&ls_x3_sin"
echo "ls_x3_cos = $&ls_x3_cos"
echo "ls_xref_sin = $&ls_xref_sin"
echo "ls_xref_cos = $&ls_xref_cos"
.endc
.end
