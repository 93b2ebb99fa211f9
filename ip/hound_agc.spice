* hound_agc: amplitude loop, a peak detector on drive, a proportional-and-integral controller and the stage's shunt

.subckt hound_agc vdd vss drive vref vr vbn ibias run release rmid

* release inverter
XMin releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* input coupling
* drive's level carries the followers' offset times the stage gain, so the detector sees drive through a MIM,
* centred on vref by a pseudo-resistor. During the hold the MIM's input sits on vr, close to drive's running
* level, so the release step does not land on the coupling node.
XMsn1 drive release cin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMsp1 drive releaseb cin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMsn2 vr releaseb cin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMsp2 vr release cin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
* about 1 pF: 20 times the detector's gate
XCc ac cin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMsa ac releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* pseudo-resistor from ac to vref
* a follower-tied pair as in the ladder; two vbn units in series, about I_PTAT/48, put the corner near 1 kHz
XMra rd vref rtail rtail sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrb ac ac rtail rtail sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrla rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrlb ac rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrt1 rtail vbn rt2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrt2 rt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* peak detector
* One 4/4 unit follows ac into a hold MIM against a sink of two vbn units in series. Its mean current over a
* cycle is I0(A/nU_T) times its current at rest, so it balances against the 15 units of the target below where
* I0(A/nU_T) = 15, a drive amplitude of about 4.3 nU_T whatever the temperature. 0.8 pF lets pk droop 0.5 V/ms.
XMpk vdd ac pk vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMpks1 pk vbn pks vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpks2 pks vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCpk pk vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* target
* 15 units of the detector's device on vref with the same sink
XMrf1 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf2 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf3 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf4 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf5 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf6 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf7 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf8 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf9 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf10 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf11 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf12 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf13 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf14 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrf15 vdd vref rf vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMrfs1 rf vbn rfs vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrfs2 rfs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCrf rf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pmos bias, one vbn unit
XMb0 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* integrating OTA
* one unit of tail into 12 pF: an integral gain near 1100 per second; vint falls as pk rises
XMit itail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMia id rf itail itail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMib vint pk itail itail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMila id id vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMilb vint id vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCint vint vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* proportional OTA
* Its current lands on the follower's output below, whose resistance is 2nU_T over four units, so the
* proportional gain is 3/4 and saturates at about 65 mV below vint.
XMpt1 ptail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpt2 ptail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpt3 ptail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpa pd rf ptail ptail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMpb vctl pk ptail ptail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMpla pd pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMplb vctl pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* follower from vint to vctl
* with 10 pF on vctl its pole near 900 Hz keeps the detector's ripple off the shunt's gate
XMft1 ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMft2 ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMft3 ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMft4 ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfa fd vint ftail ftail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMfb vctl vctl ftail ftail sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMfla fd fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMflb vctl fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCf vctl vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* shunt
* Low threshold, in its own n-well on vr: vr sits within 10 mV of vref, so a standard device would need its gate
* near 0 V at ss and 0 C. The stage's gain is 1/(1 + R_in G/4), so a conductance of 2.4/R_in takes 37 % off.
XMsh rmid vctl vr vr sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset
* During the hold a servo sets vpre so that a copy of the shunt conducts like 16 half units of Rin (8 Rin), a
* gain about 3 % under full, and vint and vctl start there. The servo and its two legs draw current only during
* the hold.
XRa1 vr ra1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa4 ra3 ra4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa5 ra4 ra5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa6 ra5 ra6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa7 ra6 ra7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa8 ra7 ra8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa9 ra8 ra9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa10 ra9 ra10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa11 ra10 ra11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa12 ra11 ra12 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa13 ra12 ra13 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa14 ra13 ra14 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa15 ra14 ra15 vss sky130_fd_pr__res_high_po_0p35 l=100
XRa16 ra15 sa vss sky130_fd_pr__res_high_po_0p35 l=100
XMrep sb vpre vr vr sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* a quarter of ibias each, so both legs drop about 30 mV
XMsla sa releaseb la vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlas la ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMslb sb releaseb lb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlbs lb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* servo amplifier, 22 nA so that it slews the 22 pF of vint and vctl within the hold
XMsva svd sb svt vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsvb vpre sa svt vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsvla svd svd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsvlb vpre svd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsvs svt releaseb svs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsvt svs ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMps1 vint releaseb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMps2 vint release vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMps3 vctl releaseb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMps4 vctl release vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* power-down
* with the bias gone vctl is pulled to vdd, the full-gain end, so the shunt is off
XMpd vctl run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* wire loads
Cwac ac vss 5f
Cwvctl vctl vss 10f
.ends hound_agc
