HOUND agc_det: the amplitude detector against a sine of known amplitude on drive, balance amplitude at 10 kHz

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc
.include benches/ladder_diode.inc

* vref from the divider, vr from the replica follower; the main follower sits on vref
Xdiv vdd vss run vref hound_divider
Xfollow vdd vss ibias run vref vref vf vr hound_follower

* drive: a sine of amp about vr through 1 kohm; release after 50 us
.param amp=0.1
Bdrive dsrc 0 V=v(vr) + {amp}*sin(2*pi*10k*max(time-100u, 0))
Rdrive dsrc drive 1k
Vrel rels 0 PWL(0 0 50u 0 50.005u {vdd})
Rrel rels release 1k

* the shunt's far side as the split Rin presents it
XRmid rmid vr vss sky130_fd_pr__res_high_po_0p35 l=100
Xagc vdd vss drive vref vr vbn ibias run release rmid hound_agc

.control
save v(xagc.pk) v(xagc.rf)
* detector error pk - rf, averaged over the last 0.5 ms of 2 ms, at five amplitudes
let amps = vector(5)
let errs = vector(5)
let k = 0
while k < 5
  let a = 0.08 + 0.03*k
  let amps[k] = a
  alterparam amp=$&a
  reset
  tran 1u 2m 0 1u
  let e = v(xagc.pk) - v(xagc.rf)
  meas tran err avg e from=1.5m to=2m
  let errs[k] = err
  let k = k + 1
end
* first sign change, interpolated
let balance = -1
let k = 0
while k < 4
  if errs[k] lt 0
    if errs[k+1] ge 0
      let balance = amps[k] + (0 - errs[k])*(amps[k+1] - amps[k])/(errs[k+1] - errs[k])
      let slope = (errs[k+1] - errs[k])/(amps[k+1] - amps[k])
    end
  end
  let k = k + 1
end
if balance lt 0
  echo "agc_det: the detector does not balance between 80 and 200 mV"
  quit 1
end
let balance_mv = 1000*balance
let err_low_mv = 1000*errs[0]
let err_high_mv = 1000*errs[4]
echo "balance_mv = $&balance_mv"
echo "slope_mv_per_mv = $&slope"
echo "err_80mv_mv = $&err_low_mv"
echo "err_200mv_mv = $&err_high_mv"
.endc
.end
