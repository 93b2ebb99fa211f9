HOUND stage: follower and inverting stage from node3, and from vref, to drive, 1 to 60 kHz, with their loads

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* code 8
Vt3 trim3 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* node3 and vref each driven in turn about the divider's level, through a noiseless copy of it, so that the
* stage's response to each is read alone; vref's own pick-up from the ladder is the ladder bench's
Xdiv vdd vss run vdiv hound_divider
Ecopy vcopy 0 vdiv 0 1
.param node_ac=1 vref_ac=0
Vnode3 node3 vcopy dc 0 ac {node_ac}
Vvref vref vcopy dc 0 ac {vref_ac}
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn drive run vss hound_gain
Xopamp vdd vss vr inn drive ibias run run hound_opamp
Xout vdd vss drive out ibias run hound_outbuf
Cload out 0 10p

* load on drive: the ladder's first capacitor into a pair's resistance, and the ladder's three tails' gates
* on vbn as in the whole circuit
XCl nl drive sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Rl nl vcopy 2.2Meg
Xladder vdd vss ldrive ln1 ln2 lnode3 vcopy vbn trim0 trim1 trim2 trim3 hound_ladder
Vldrive ldrive vcopy 0
Rlnode3 lnode3 vcopy 1G

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f

.control
* node3 alone
ac dec 40 1k 60k
let stage = -v(drive)/v(node3)
let gain = mag(stage)
let lag = -180/pi*cph(stage)
let fgain = mag(v(vf)/v(node3))
let ogain = mag(v(out)/v(drive))
meas ac follower_gain find fgain at=10k
meas ac out_gain find ogain at=10k
echo "follower_gain = $&follower_gain"
echo "out_gain = $&out_gain"
let inverting = -v(drive)/v(vf)
let igain = mag(inverting)
meas ac inverting_gain find igain at=10k
echo "inverting_gain = $&inverting_gain"

* the stage's gain from node3, and its lag from an ideal inversion, at the model's table of frequencies
meas ac gain_1k find gain at=1k
meas ac lag_1k_deg find lag at=1k
meas ac gain_2k find gain at=2k
meas ac lag_2k_deg find lag at=2k
meas ac gain_3k find gain at=3k
meas ac lag_3k_deg find lag at=3k
meas ac gain_5k find gain at=5k
meas ac lag_5k_deg find lag at=5k
meas ac gain_7k find gain at=7k
meas ac lag_7k_deg find lag at=7k
meas ac gain_8k find gain at=8k
meas ac lag_8k_deg find lag at=8k
meas ac gain_9k find gain at=9k
meas ac lag_9k_deg find lag at=9k
meas ac gain_10k find gain at=10k
meas ac lag_10k_deg find lag at=10k
meas ac gain_11k find gain at=11k
meas ac lag_11k_deg find lag at=11k
meas ac gain_12k find gain at=12k
meas ac lag_12k_deg find lag at=12k
meas ac gain_13k find gain at=13k
meas ac lag_13k_deg find lag at=13k
meas ac gain_15k find gain at=15k
meas ac lag_15k_deg find lag at=15k
meas ac gain_20k find gain at=20k
meas ac lag_20k_deg find lag at=20k
meas ac gain_30k find gain at=30k
meas ac gain_40k find gain at=40k
meas ac gain_60k find gain at=60k
meas ac lag_30k_deg find lag at=30k
meas ac lag_40k_deg find lag at=40k
meas ac lag_60k_deg find lag at=60k
echo "gain_1k = $&gain_1k"
echo "gain_2k = $&gain_2k"
echo "gain_3k = $&gain_3k"
echo "gain_5k = $&gain_5k"
echo "gain_7k = $&gain_7k"
echo "gain_8k = $&gain_8k"
echo "gain_9k = $&gain_9k"
echo "gain_10k = $&gain_10k"
echo "gain_11k = $&gain_11k"
echo "gain_12k = $&gain_12k"
echo "gain_13k = $&gain_13k"
echo "gain_15k = $&gain_15k"
echo "gain_20k = $&gain_20k"
echo "gain_30k = $&gain_30k"
echo "gain_40k = $&gain_40k"
echo "gain_60k = $&gain_60k"
echo "lag_1k_deg = $&lag_1k_deg"
echo "lag_2k_deg = $&lag_2k_deg"
echo "lag_3k_deg = $&lag_3k_deg"
echo "lag_5k_deg = $&lag_5k_deg"
echo "lag_7k_deg = $&lag_7k_deg"
echo "lag_8k_deg = $&lag_8k_deg"
echo "lag_9k_deg = $&lag_9k_deg"
echo "lag_10k_deg = $&lag_10k_deg"
echo "lag_11k_deg = $&lag_11k_deg"
echo "lag_12k_deg = $&lag_12k_deg"
echo "lag_13k_deg = $&lag_13k_deg"
echo "lag_15k_deg = $&lag_15k_deg"
echo "lag_20k_deg = $&lag_20k_deg"
echo "lag_30k_deg = $&lag_30k_deg"
echo "lag_40k_deg = $&lag_40k_deg"
echo "lag_60k_deg = $&lag_60k_deg"

* vref alone: the replica's path through the op-amp's other input, gain and phase of drive against vref
alterparam node_ac=0
alterparam vref_ac=1
reset
ac dec 40 1k 60k
let reference = v(drive)/v(vref)
let rgain = mag(reference)
let rphase = 180/pi*cph(reference)
meas ac ref_gain_1k find rgain at=1k
meas ac ref_phase_1k_deg find rphase at=1k
meas ac ref_gain_2k find rgain at=2k
meas ac ref_phase_2k_deg find rphase at=2k
meas ac ref_gain_3k find rgain at=3k
meas ac ref_phase_3k_deg find rphase at=3k
meas ac ref_gain_5k find rgain at=5k
meas ac ref_phase_5k_deg find rphase at=5k
meas ac ref_gain_7k find rgain at=7k
meas ac ref_phase_7k_deg find rphase at=7k
meas ac ref_gain_8k find rgain at=8k
meas ac ref_phase_8k_deg find rphase at=8k
meas ac ref_gain_9k find rgain at=9k
meas ac ref_phase_9k_deg find rphase at=9k
meas ac ref_gain_10k find rgain at=10k
meas ac ref_phase_10k_deg find rphase at=10k
meas ac ref_gain_11k find rgain at=11k
meas ac ref_phase_11k_deg find rphase at=11k
meas ac ref_gain_12k find rgain at=12k
meas ac ref_phase_12k_deg find rphase at=12k
meas ac ref_gain_13k find rgain at=13k
meas ac ref_phase_13k_deg find rphase at=13k
meas ac ref_gain_15k find rgain at=15k
meas ac ref_phase_15k_deg find rphase at=15k
meas ac ref_gain_20k find rgain at=20k
meas ac ref_phase_20k_deg find rphase at=20k
meas ac ref_gain_30k find rgain at=30k
meas ac ref_gain_40k find rgain at=40k
meas ac ref_gain_60k find rgain at=60k
meas ac ref_phase_30k_deg find rphase at=30k
meas ac ref_phase_40k_deg find rphase at=40k
meas ac ref_phase_60k_deg find rphase at=60k
echo "ref_gain_1k = $&ref_gain_1k"
echo "ref_gain_2k = $&ref_gain_2k"
echo "ref_gain_3k = $&ref_gain_3k"
echo "ref_gain_5k = $&ref_gain_5k"
echo "ref_gain_7k = $&ref_gain_7k"
echo "ref_gain_8k = $&ref_gain_8k"
echo "ref_gain_9k = $&ref_gain_9k"
echo "ref_gain_10k = $&ref_gain_10k"
echo "ref_gain_11k = $&ref_gain_11k"
echo "ref_gain_12k = $&ref_gain_12k"
echo "ref_gain_13k = $&ref_gain_13k"
echo "ref_gain_15k = $&ref_gain_15k"
echo "ref_gain_20k = $&ref_gain_20k"
echo "ref_gain_30k = $&ref_gain_30k"
echo "ref_gain_40k = $&ref_gain_40k"
echo "ref_gain_60k = $&ref_gain_60k"
echo "ref_phase_1k_deg = $&ref_phase_1k_deg"
echo "ref_phase_2k_deg = $&ref_phase_2k_deg"
echo "ref_phase_3k_deg = $&ref_phase_3k_deg"
echo "ref_phase_5k_deg = $&ref_phase_5k_deg"
echo "ref_phase_7k_deg = $&ref_phase_7k_deg"
echo "ref_phase_8k_deg = $&ref_phase_8k_deg"
echo "ref_phase_9k_deg = $&ref_phase_9k_deg"
echo "ref_phase_10k_deg = $&ref_phase_10k_deg"
echo "ref_phase_11k_deg = $&ref_phase_11k_deg"
echo "ref_phase_12k_deg = $&ref_phase_12k_deg"
echo "ref_phase_13k_deg = $&ref_phase_13k_deg"
echo "ref_phase_15k_deg = $&ref_phase_15k_deg"
echo "ref_phase_20k_deg = $&ref_phase_20k_deg"
echo "ref_phase_30k_deg = $&ref_phase_30k_deg"
echo "ref_phase_40k_deg = $&ref_phase_40k_deg"
echo "ref_phase_60k_deg = $&ref_phase_60k_deg"
.endc
.end
