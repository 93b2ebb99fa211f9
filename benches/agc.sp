HOUND agc: the oscillator loop with its amplitude loop from release, trim codes 0 and 15, on the stand-in bias

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* trim code, set by the control section
.param code=0
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* release after 50 us, through a source impedance
Vrel rels 0 PWL(0 0 50u 0 50.005u {vdd})
Rrel rels release 1k

* the loop as ip/hound.spice connects it
Xdiv vdd vss run vref hound_divider
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
* hound_gain's own shunt (vctl) is held at vss, full gain. hound_agc's lvt PMOS shunt is kept out of the loop,
* its far side on vr through half of Rin as agc_det.sp sets it, until the amplitude loop is rebuilt for vctl.
Xgain vdd vss vf vr inn drive release vss hound_gain
Xopamp vdd vss vr inn drive ibias run release hound_opamp
Xagc vdd vss drive vref vr vbn ibias run release agcrmid hound_agc
XRagc agcrmid vr vss sky130_fd_pr__res_high_po_0p35 l=100
Xout vdd vss drive out ibias run hound_outbuf
Cload out 0 10p

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f
Cwrmid agcrmid vss 10f

.control
save v(out) v(xagc.vctl)
set wr_singlescale
set wr_vecnames
* code 0 has the loop's highest excess gain, code 15 its lowest
foreach c 0 15
  alterparam code=$c
  reset
  tran 1u 5m 0 1u
  linearize v(out) v(xagc.vctl)
  wrdata agc_code$c v(out) v(xagc.vctl)
  destroy all
end
.endc
.end
