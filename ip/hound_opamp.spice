* hound_opamp: two-stage Miller op-amp for the inverting stage

.subckt hound_opamp vdd vss inp inn out ibias run release

* tail, 45 x I_PTAT
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 as=13.05 ad=13.05 ps=90.58 pd=90.58

* input pair, two units a side for a common-centroid quad
* 96 um2 a side gives 0.5 mV sigma of offset from the kit's 3.4 mV um per device, and W/L = 24 keeps
* it in weak inversion
XM1a mirror inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM1b mirror inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM2a first inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM2b first inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58

* mirror load, two units a side
* long and narrow, so it runs in strong inversion with under half the pair's gm, and its larger
* threshold mismatch adds about 0.4 mV sigma at the input
XM3a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM3b mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4a first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4b first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage, 94.5 x I_PTAT, about 2.3 uA at 27 C
* Above 100 kHz the ladder and Rin close a feedback path of about 0.7 around the op-amp (design review,
* second review case 1), so the output pole must sit above that loop's crossover near 2 MHz. The loop
* bench closes both paths: 54 x gave 53 deg there, 81 x gave 64 deg at the fast corner, 94.5 x gives
* 66 deg at the fast corner and 73 deg at the others. Short L keeps the gate load on first small.
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=94.5 l=1 as=27.41 ad=27.41 ps=189.58 pd=189.58

* compensation, about 0.5 pF with a 300 kohm nulling resistor
* 0.5 pF sets GBW near 4.4 MHz. The resistor (300 um of 0.35 um res_high_po, about 280 kohm) puts the
* compensation zero near the output pole; 200 um left 53 deg and 400 um lifted the crossover past 3 MHz.
XRz first cz vss sky130_fd_pr__res_high_po_0p35 l=300
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* clamps
* release low pulls the output stage's gate to vdd, so the hold in hound_gain can keep out at vss
XMrel first release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrun mirror run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* wire loads
Cwtail tail vss 10f
Cwmirror mirror vss 5f
Cwfirst first vss 5f
Cwcz cz vss 2f
* bottom plate of Cc
Cwout out vss 10f
.ends hound_opamp
