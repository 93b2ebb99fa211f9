HOUND quad_tran: hound_quad on the ladder driven by a sine at code 8, d and q at the regulated drive, at twice it and after an overload

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* trim code
.param code=8
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* drive: a sine about vref through 1 kohm, as in the ladder bench
* With burst=1 the amplitude steps to 600 mV for six cycles at a zero crossing, as the release transient
* does before the amplitude loop pulls it back, and then returns.
.param fdrive=13.75k
.param amplitude=0.15
.param overload=0.6
.param burst=0
Xdiv vdd vss run vref hound_divider
Edrive dsource dac vref 0 1
Bdac dac 0 V={(amplitude + burst*(overload - amplitude)*((time > 10/fdrive) - (time > 16/fdrive)))*sin(2*pi*fdrive*time)}
Rdrive dsource drive 1k
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

* next stages: the followers on node3, and hound_quad on its own supply with the detector's 2 pF on each output
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Vddq vddq 0 {vdd}
Xquad vddq vss ibias run n1 n2 vref d q hound_quad
Cd d vss 2p
Cq q vss 2p
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwn1 n1 vss 10f
Cwn2 n2 vss 10f

* a second cell on clean sines with the ladder's n1 and n2 at tt, code 8, for the cell's own distortion
Bn1 n1c 0 V=v(vref) + {0.2865*amplitude}*sin({2*pi*fdrive}*time + 1.0203)
Bn2 n2c 0 V=v(vref) + {0.0816*amplitude}*sin({2*pi*fdrive}*time + 2.0433)
Xclean vdd vss ibias run n1c n2c vref dc qc hound_quad
Cdclean dc vss 2p
Cqclean qc vss 2p

.save v(d) v(q) v(n1) v(n2) v(dc) v(qc) v(xquad.fr) i(vddq)

.control
set period = 72.7273u
set step = 0.181818u

* levels and supply at rest
op
let fr_v = v(xquad.fr)
let d_dc_v = v(d)
let q_dc_v = v(q)
let idd_ua = -i(vddq)*1e6
echo "fr_v = $&fr_v"
echo "d_dc_v = $&d_dc_v"
echo "q_dc_v = $&q_dc_v"
echo "idd_ua = $&idd_ua"
set d_dc = "$&d_dc_v"
set q_dc = "$&q_dc_v"

* distortion on the twelfth cycle, at 150 mV and at 300 mV on drive
* 300 mV takes d and q 0.3 V either side of their levels.
foreach level 150 300
  let amp = $level/1000
  alterparam amplitude=$&amp
  reset
  tran $step 872.727u 0 $step
  linearize
  let np = length(time)
  let first = np - 401
  let last = np - 2
  let cycle = time[first,last]
  let w = 2*pi*13.75k
  foreach node d q n1 n2 dc qc
    let x = v($node)[first,last]
    let h = vector(10)
    let k = 1
    while k < 10
      let h[k] = 2*sqrt(mean(x*cos(k*w*cycle))^2 + mean(x*sin(k*w*cycle))^2)
      let k = k + 1
    end
    let hsum = 0
    let k = 2
    while k < 10
      let hsum = hsum + h[k]^2
      let k = k + 1
    end
    let thd = 20*log10(sqrt(hsum)/h[1])
    let peak = 1000*h[1]
    echo "thd_{$node}_{$level}mv_dbc = $&thd"
    echo "peak_{$node}_{$level}mv_mv = $&peak"
  end
end

* overload burst and recovery
alterparam amplitude=0.15
alterparam burst=1
reset
tran $step 2.181818m 0 $step
let d_dc_v = $d_dc
let q_dc_v = $q_dc
meas tran dhigh max v(d) from=872.727u to=1.163636m
meas tran dlow min v(d) from=872.727u to=1.163636m
meas tran qhigh max v(q) from=872.727u to=1.163636m
meas tran qlow min v(q) from=872.727u to=1.163636m
let d_clip_high_mv = 1000*(dhigh - d_dc_v)
let d_clip_low_mv = 1000*(d_dc_v - dlow)
let q_clip_high_mv = 1000*(qhigh - q_dc_v)
let q_clip_low_mv = 1000*(q_dc_v - qlow)
echo "d_clip_high_mv = $&d_clip_high_mv"
echo "d_clip_low_mv = $&d_clip_low_mv"
echo "q_clip_high_mv = $&q_clip_high_mv"
echo "q_clip_low_mv = $&q_clip_low_mv"

* each cycle's top and bottom after the burst against the last cycle's, in % of the last cycle's swing
meas tran dtop max v(d) from=2.109091m to=2.181818m
meas tran dbottom min v(d) from=2.109091m to=2.181818m
meas tran qtop max v(q) from=2.109091m to=2.181818m
meas tran qbottom min v(q) from=2.109091m to=2.181818m
let period = 72.7273u
let error = vector(13)
let k = 0
while k < 13
  let ta = (16 + k)*period
  let tb = (17 + k)*period
  meas tran dt max v(d) from=$&ta to=$&tb
  meas tran db min v(d) from=$&ta to=$&tb
  meas tran qt max v(q) from=$&ta to=$&tb
  meas tran qb min v(q) from=$&ta to=$&tb
  let e = abs(dt - dtop)/(dtop - dbottom)
  let e = e + (abs(db - dbottom)/(dtop - dbottom) - e)*(abs(db - dbottom)/(dtop - dbottom) gt e)
  let e = e + (abs(qt - qtop)/(qtop - qbottom) - e)*(abs(qt - qtop)/(qtop - qbottom) gt e)
  let e = e + (abs(qb - qbottom)/(qtop - qbottom) - e)*(abs(qb - qbottom)/(qtop - qbottom) gt e)
  let error[k] = 100*e
  let n = k + 1
  let pct = 100*e
  echo "cycle $&n after the burst: $&pct %"
  let k = k + 1
end

* cycles after the burst until every later one lies within 2 %
let recovery_cycles = 0
let k = 0
while k < 13
  if error[k] gt 2
    let recovery_cycles = k + 1
  end
  let k = k + 1
end
echo "recovery_cycles = $&recovery_cycles"
.endc
.end
