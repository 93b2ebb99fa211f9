HOUND pair: loop gain of the last pseudo-resistor in its own follower loop, with its ladder load

* supplies and references
Vdd vdd 0 {vdd}
Rvref vref vmid 1Meg
Vmid vmid 0 {vdd/2}
Cvref vref 0 10p

* vbn as in the ladder: the reference's I_PTAT (stand-in, benches/standin_bias.inc) into the ladder's
* diode (benches/ladder_diode.inc, from the ladder's generator); each pair's tail is the ladder's at code 8
Vss vss 0 0
.include benches/standin_bias.inc
.include benches/ladder_diode.inc

* ladder load: drive held at vref by the op-amp, two closed pairs upstream
Rdrive drive vref 1k
XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
X1 vdd 0 vref n1 n1 vbn hound_pair
X2 vdd 0 vref n2 n2 vbn hound_pair
Cw1 n1 0 60f
Cw2 n2 0 60f
Cw3 node3 0 20f
* main follower's gate
Cfollow node3 0 100f

* pair under test, broken between its output and its inverting gate
X3 vdd 0 vref node3 fb vbn hound_pair
Vinj fb node3 dc 0 ac 1

.control
ac dec 40 10 100meg
let tloop = -v(node3)/v(fb)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fc_hz when tdb=0
meas ac ph_fc find tph when tdb=0
let pm = 180 + ph_fc
echo "phase_margin_deg = $&pm"
let fck = fc_hz/1e3
echo "crossover_khz = $&fck"
.endc
.end
