HOUND pair: loop gain of the last pseudo-resistor in its own follower loop, with its ladder load

* supplies and references
Vdd vdd 0 {vdd}
Rvref vref vmid 1Meg
Vmid vmid 0 {vdd/2}
Cvref vref 0 10p

* tail bias as the ladder's diode makes it at code 8: 1.5 x I_PTAT (24.3 nA at tt, startup bench),
* proportional to absolute temperature
Bbias vdd tailg I=1.5*24.3n*(temper+273.15)/300.15
XMdn tailg tailg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ladder load: drive held at vref by the op-amp, two closed pairs upstream
Rdrive drive vref 1k
XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
X1 vdd 0 vref n1 n1 tailg hound_pair
X2 vdd 0 vref n2 n2 tailg hound_pair
Cw1 n1 0 60f
Cw2 n2 0 60f
Cw3 node3 0 20f
* main follower's gate
Cfollow node3 0 100f

* pair under test, broken between its output and its inverting gate
X3 vdd 0 vref node3 fb tailg hound_pair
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
