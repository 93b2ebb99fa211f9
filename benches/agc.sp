HOUND agc: the oscillator loop with its amplitude loop from release at codes 0 and 15, and a target step at code 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* trim code, set by the control section
.param code=0 tstep=1.6m
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* 200 kHz clock for the phases, and release after a 200 us hold, through a source impedance
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 2.495u 5u)
Rclk clks clk 1k
Vrel rels 0 PWL(0 0 200u 0 200.005u {vdd})
Rrel rels release 1k

* the loop as ip/hound.spice connects it
Xphases vdd vss clk run phi1 phi2 hound_phases
Xdiv vdd vss run vref hound_divider
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn drive release vctl hound_gain
Xopamp vdd vss vr inn drive ibias run release hound_opamp
Xquad vdd vss ibias run n1 n2 vref d q hound_quad
Xagc vdd vss ibias vbt vref vr phi1 phi2 run release d q vctl hound_agc
Xout vdd vss drive out ibias run hound_outbuf
Cload out 0 10p

* the target's own vbn, a copy of the ladder's diode, so that its current can step alone
* A 21 % step in the target current moves the amplitude that the loop holds by 10 %.
Bit vdd vbt I=22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2*(1 + 0.21*(time > tstep)*(code < 1))
Xtd vss vbt target_diode
.subckt target_diode vss vbn
XDc vbn vbn dio vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XD1 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD2 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD3 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD4 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD5 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD6 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD7 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD8 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD9 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD10 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD11 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD12 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD13 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD14 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD15 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD16 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD17 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD18 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD19 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD20 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD21 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD22 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD23 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD24 dio vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends target_diode

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f
Cwd d vss 20f
Cwq q vss 20f
Cwvctl vctl vss 20f

.control
save v(out) v(vctl)
set wr_singlescale
set wr_vecnames
* code 0 has the loop's highest excess gain and runs on past the target step; code 15 has the lowest
foreach c 0 15
  alterparam code=$c
  reset
  if $c eq 0
    tran 1u 2.4m 0 1u
  else
    tran 1u 2.0m 0 1u
  end
  linearize v(out) v(vctl)
  wrdata agc_code$c v(out) v(vctl)
  destroy all
end
.endc
.end
