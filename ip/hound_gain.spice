* hound_gain: input and feedback resistors of the inverting stage, the gain-control shunt and the start hold
* Typed out by scripts/gen_hound_gain.py; edit the script, not this file.
* Ports: vf (main follower), vr (replica follower, the op-amp's + input), inn (op-amp's - input), out (drive),
* release, vctl (gain control: at vss the shunt is off and the stage has full gain; raising vctl cuts the gain).
* rmid, Rin's midpoint, is internal.

.subckt hound_gain vdd vss vf vr inn out release vctl

* release inverter
XMin releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* start hold
* about 1 kohm when on, against the 0.1 uA that Rf brings from inn, so out stays within 0.1 mV of vss
XMhold out releaseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Rin, two halves of the 200 um unit (about 224 kohm)
* Rin stays one unit. The main follower at 1 uA adds U_T/I, about 25 kohm, in series, 11 % of Rin against
* 4 % at 3 uA, and 59 units of Rf instead of 56 make up the loop gain that this takes. Raising Rin and
* Rf three times, as planned (R26), makes Rf a distributed RC line of about 14 rad at the loop's 13 kHz: its
* transfer falls to 0.55 at -101 deg, no lead across it repairs that, and on loop the stage lagged 52 to 84 deg.
* rmid, where the signal is a few mV, takes the shunt.
XRin1 vf rmid vss sky130_fd_pr__res_high_po_0p35 l=100
XRin2 rmid inn vss sky130_fd_pr__res_high_po_0p35 l=100

* gain-control shunt from rmid to vr
* vr is the op-amp's + input and inn its - input, so rmid sits within millivolts of vr and the shunt carries
* no DC current to speak of; its own swing is a few mV, so it is linear in the signal. With conductance G the
* stage's gain is about 1/(1 + G Rin/4) of full; the loop's gain falls somewhat further, because the shunt
* also raises the op-amp's noise gain and so the stage's lag, which moves the zero-phase point down by up to
* 10 % at the bottom of the range.
* 4 native nfet_03v3_nvt of 0.46/0.9 in series, one 0.46/3.6 device (the kit
* bins it only to L = 0.9), body on vss. Its threshold with the body 0.8 to 1 V below vr puts the onset near
* vctl = 1.0 V at slow, 1.1 V at tt, 1.2 V at fast, so that up to vdd - 0.1 V the device has 0.4 to 0.6 V
* of overdrive and the span is mostly triode in strong inversion, where G is near linear in vctl: in
* gain_law the loop's -d ln G / d vctl stays within 0.94 to 2.8 per V from a 5 % cut to G = 0.6 over
* corners and codes, and G reaches 0.6 at vctl 1.45, 1.48, 1.53 V at slow, tt, fast. The width sets the
* bottom at slow (0.55 at 1.52 V); an lvt shunt, whose onset sits 0.2 to 0.3 V higher, had too little
* overdrive left at 1.62 V, so weak inversion took much of the span and its spread was 3.6 to 4.2.
XMsh1 rmid vctl sh1 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMsh2 sh1 vctl sh2 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMsh3 sh2 vctl sh3 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMsh4 sh3 vctl vr vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5

* Rf, 59 units in series
* Rf is built from Rin's unit so the gain is a ratio. Splitting it also spreads its capacitance
* to substrate along its length, which sets the stage's phase.
XRf1 inn f1 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf8 f7 f8 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf9 f8 f9 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf10 f9 f10 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf11 f10 f11 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf12 f11 f12 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf13 f12 f13 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf14 f13 f14 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf15 f14 f15 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf16 f15 f16 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf17 f16 f17 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf18 f17 f18 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf19 f18 f19 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf20 f19 f20 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf21 f20 f21 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf22 f21 f22 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf23 f22 f23 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf24 f23 f24 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf25 f24 f25 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf26 f25 f26 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf27 f26 f27 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf28 f27 f28 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf29 f28 f29 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf30 f29 f30 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf31 f30 f31 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf32 f31 f32 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf33 f32 f33 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf34 f33 f34 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf35 f34 f35 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf36 f35 f36 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf37 f36 f37 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf38 f37 f38 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf39 f38 f39 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf40 f39 f40 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf41 f40 f41 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf42 f41 f42 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf43 f42 f43 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf44 f43 f44 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf45 f44 f45 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf46 f45 f46 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf47 f46 f47 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf48 f47 f48 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf49 f48 f49 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf50 f49 f50 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf51 f50 f51 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf52 f51 f52 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf53 f52 f53 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf54 f53 f54 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf55 f54 f55 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf56 f55 f56 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf57 f56 f57 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf58 f57 f58 vss sky130_fd_pr__res_high_po_0p35 l=200
XRf59 f58 out vss sky130_fd_pr__res_high_po_0p35 l=200

* lead across Rf
* Rf's own capacitance delays its current by about R*C/6, which left under 10 deg of phase
* margin at the loop's crossover. Cf cancels most of it and scales with Rf. Bottom plate on out.
XCf inn out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* poly sidewall to substrate
* The kit's model of res_high_po has the area term only. The edges add 55 aF/um each (the
* extraction rules' poly perimeter value), 22f per unit, put half at each end. They follow the
* kit's corner factor for poly over field oxide.
Csvf vf vss {5.5f*sw_fox_poly_cap}
Csrmid rmid vss {11f*sw_fox_poly_cap}
Csinn inn vss {16.5f*sw_fox_poly_cap}
Csf1 f1 vss {22f*sw_fox_poly_cap}
Csf2 f2 vss {22f*sw_fox_poly_cap}
Csf3 f3 vss {22f*sw_fox_poly_cap}
Csf4 f4 vss {22f*sw_fox_poly_cap}
Csf5 f5 vss {22f*sw_fox_poly_cap}
Csf6 f6 vss {22f*sw_fox_poly_cap}
Csf7 f7 vss {22f*sw_fox_poly_cap}
Csf8 f8 vss {22f*sw_fox_poly_cap}
Csf9 f9 vss {22f*sw_fox_poly_cap}
Csf10 f10 vss {22f*sw_fox_poly_cap}
Csf11 f11 vss {22f*sw_fox_poly_cap}
Csf12 f12 vss {22f*sw_fox_poly_cap}
Csf13 f13 vss {22f*sw_fox_poly_cap}
Csf14 f14 vss {22f*sw_fox_poly_cap}
Csf15 f15 vss {22f*sw_fox_poly_cap}
Csf16 f16 vss {22f*sw_fox_poly_cap}
Csf17 f17 vss {22f*sw_fox_poly_cap}
Csf18 f18 vss {22f*sw_fox_poly_cap}
Csf19 f19 vss {22f*sw_fox_poly_cap}
Csf20 f20 vss {22f*sw_fox_poly_cap}
Csf21 f21 vss {22f*sw_fox_poly_cap}
Csf22 f22 vss {22f*sw_fox_poly_cap}
Csf23 f23 vss {22f*sw_fox_poly_cap}
Csf24 f24 vss {22f*sw_fox_poly_cap}
Csf25 f25 vss {22f*sw_fox_poly_cap}
Csf26 f26 vss {22f*sw_fox_poly_cap}
Csf27 f27 vss {22f*sw_fox_poly_cap}
Csf28 f28 vss {22f*sw_fox_poly_cap}
Csf29 f29 vss {22f*sw_fox_poly_cap}
Csf30 f30 vss {22f*sw_fox_poly_cap}
Csf31 f31 vss {22f*sw_fox_poly_cap}
Csf32 f32 vss {22f*sw_fox_poly_cap}
Csf33 f33 vss {22f*sw_fox_poly_cap}
Csf34 f34 vss {22f*sw_fox_poly_cap}
Csf35 f35 vss {22f*sw_fox_poly_cap}
Csf36 f36 vss {22f*sw_fox_poly_cap}
Csf37 f37 vss {22f*sw_fox_poly_cap}
Csf38 f38 vss {22f*sw_fox_poly_cap}
Csf39 f39 vss {22f*sw_fox_poly_cap}
Csf40 f40 vss {22f*sw_fox_poly_cap}
Csf41 f41 vss {22f*sw_fox_poly_cap}
Csf42 f42 vss {22f*sw_fox_poly_cap}
Csf43 f43 vss {22f*sw_fox_poly_cap}
Csf44 f44 vss {22f*sw_fox_poly_cap}
Csf45 f45 vss {22f*sw_fox_poly_cap}
Csf46 f46 vss {22f*sw_fox_poly_cap}
Csf47 f47 vss {22f*sw_fox_poly_cap}
Csf48 f48 vss {22f*sw_fox_poly_cap}
Csf49 f49 vss {22f*sw_fox_poly_cap}
Csf50 f50 vss {22f*sw_fox_poly_cap}
Csf51 f51 vss {22f*sw_fox_poly_cap}
Csf52 f52 vss {22f*sw_fox_poly_cap}
Csf53 f53 vss {22f*sw_fox_poly_cap}
Csf54 f54 vss {22f*sw_fox_poly_cap}
Csf55 f55 vss {22f*sw_fox_poly_cap}
Csf56 f56 vss {22f*sw_fox_poly_cap}
Csf57 f57 vss {22f*sw_fox_poly_cap}
Csf58 f58 vss {22f*sw_fox_poly_cap}
Csout out vss {11f*sw_fox_poly_cap}

* wire loads
* a jumper between units is under 1 fF and is left in the sidewall figures
Cwreleaseb releaseb vss 1f
* Cf's bottom plate
Cwcfplate out vss 4f
* rmid's run to the shunt
Cwrmid rmid vss 5f
Cwvctl vctl vss 5f
.ends hound_gain
