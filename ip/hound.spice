* hound: 10 kHz sine oscillator, top level (connections only)

.subckt hound vdd vss clk en trim0 trim1 trim2 trim3 out ready

* control and clocks
Xctrl vdd vss clk en run release ready hound_ctrl
Xphases vdd vss clk run phi1 phi2 hound_phases

* bias and references
Xref vdd vss phi1 phi2 run vbn ibias hound_ref
Xdiv vdd vss run vref hound_divider

* oscillator loop
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
* vctl at vss is full gain: the amplitude loop is not in the macro yet
Xgain vdd vss vf vr inn drive release vss hound_gain
Xopamp vdd vss vr inn drive ibias run release hound_opamp

* output
Xout vdd vss drive out ibias run hound_outbuf

* wire loads between blocks
Cwvbn vbn vss 30f
Cwibias ibias vss 60f
Cwvref vref vss 40f
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f
Cwphi1 phi1 vss 20f
Cwphi2 phi2 vss 20f
Cwrun run vss 40f
Cwrelease release vss 20f
.ends hound
