HOUND pair: loop gain of the last pseudo-resistor in its own follower loop, with its ladder load

* supplies and references
Vdd vdd 0 {vdd}
Rvref vref vmid 1Meg
Vmid vmid 0 {vdd/2}
Cvref vref 0 10p

* vbn as in the ladder: the reference's I_PTAT (stand-in, benches/standin_bias.inc) into a copy of the
* ladder's diode, 24 units under their cascode; each pair's tail is the ladder's at code 8
Vss vss 0 0
.include benches/standin_bias.inc
XDc vbn vbn dio 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XD1 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD2 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD3 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD4 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD5 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD6 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD7 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD8 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD9 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD10 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD11 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD12 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD13 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD14 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD15 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD16 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD17 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD18 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD19 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD20 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD21 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD22 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD23 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD24 dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
