HOUND noise: open-loop noise at the op-amp's output, ladder driven from a quiet source, code 8, for the model

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* code 8
Vt3 trim3 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* the loop as ip/hound.spice connects it, opened at drive; drive sits at vref from a noiseless copy
Xdiv vdd vss run vref hound_divider
Ecopy vcopy 0 vref 0 1
Vdrive drive vcopy dc 0 ac 1
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn dout run vss hound_gain
Xopamp vdd vss vr inn dout ibias run run hound_opamp
Xout vdd vss dout out ibias run hound_outbuf
Cload out 0 10p

* the ladder's first capacitor as the op-amp's load, into a pair's resistance
XCl nl dout sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Rl nl vcopy 2.2Meg noisy=0

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f

.control
noise v(dout) Vdrive lin 9 8k 12k
setplot noise1
* points every 500 Hz from 8 kHz
let out_noise_8k_nv = 1e9*onoise_spectrum[0]
let out_noise_9k_nv = 1e9*onoise_spectrum[2]
let out_noise_10k_nv = 1e9*onoise_spectrum[4]
let out_noise_11k_nv = 1e9*onoise_spectrum[6]
let out_noise_12k_nv = 1e9*onoise_spectrum[8]
echo "out_noise_8k_nv = $&out_noise_8k_nv"
echo "out_noise_9k_nv = $&out_noise_9k_nv"
echo "out_noise_10k_nv = $&out_noise_10k_nv"
echo "out_noise_11k_nv = $&out_noise_11k_nv"
echo "out_noise_12k_nv = $&out_noise_12k_nv"
.endc
.end
