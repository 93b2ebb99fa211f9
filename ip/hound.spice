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
Xgain vdd vss vf vr inn drive release vctl hound_gain
Xopamp vdd vss vr inn drive ibias run release hound_opamp

* amplitude loop
Xquad vdd vss ibias run n1 n2 vref d q hound_quad
Xagc vdd vss ibias vbn vref vr phi1 phi2 run release d q vctl hound_agc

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
Cwn1 n1 vss 10f
Cwn2 n2 vss 10f
Cwd d vss 20f
Cwq q vss 20f
Cwvctl vctl vss 20f
Cwphi1 phi1 vss 20f
Cwphi2 phi2 vss 20f
Cwrun run vss 40f
Cwrelease release vss 20f
.ends hound
