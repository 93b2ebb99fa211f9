* hound_opamp: two-stage Miller op-amp for the inverting stage

.subckt hound_opamp vdd vss inp inn out ibias run release

* tail, 49.5 x I_PTAT, about 1.1 uA at 27 C
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=49.5 l=1 as=14.355 ad=14.355 ps=99.58 pd=99.58

* input pair, two units a side for a common-centroid quad
* 96 um2 a side gives 0.5 mV sigma of offset from the kit's 3.4 mV um per device, and W/L = 24 keeps
* it in weak inversion
XM1a mirror inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM1b mirror inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM2a first inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM2b first inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58

* mirror load, two units a side
* long and narrow, so it runs in strong inversion with under half the pair's gm, and its larger
* threshold mismatch adds about 0.4 mV sigma at the input. Low threshold: a standard device dropped
* 1.17 V at tt, which left the input pair 0.17 V of drain at 1.62 V and moved the loop's 180 degree
* frequency by 0.7 % between 1.62 and 1.8 V.
XM3a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM3b mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4a first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4b first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage, 104 x I_PTAT, about 2.3 uA at 27 C
* Above 100 kHz the ladder and Rin close a feedback path of about 0.7 around the op-amp (design review,
* second review case 1), so the output pole must sit above that loop's crossover near 2 MHz. The loop
* bench closes both paths: 1.2 uA gave 53 deg there and 1.8 uA 64 deg at the fast corner, 2.3 uA gives
* 69 deg at the fast corner and 77 deg at the others. Short L keeps the gate load on first small. Low
* threshold, the same as the mirror load, so its gate sits at the mirror's voltage.
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=2 as=2.44 ad=2.44 ps=17.38 pd=17.38
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=104 l=1 as=30.16 ad=30.16 ps=208.58 pd=208.58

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
