HOUND loop: op-amp in its inverting stage, loop broken at the op-amp's output by Tian's method, real loads

* Two copies of the stage are solved together. The first has its input held by 10 kohm and gives the op-amp's
* gain-bandwidth and the closed stage's gain and lag. The second sits in the whole oscillator at code 8, so that
* above 100 kHz, where the ladder capacitors pass drive to node3 and the follower passes it to vf, Rin closes a
* second feedback path around the op-amp. Its phase margin is judged as well; the row takes the worse.

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}

* bias lines as hound_ref makes them (stand-in, benches/standin_bias.inc)
Vss vss 0 0
.include benches/standin_bias.inc

* followers' outputs, 10 kohm from vref; the signal enters on vf
Vsig vsig vref dc 0 ac 0
Rvf vsig vf 10k
Rvr vref vr 10k

* stage under test
Xgain vdd 0 vf vr inn drive vdd 0 hound_gain
Xopamp vdd 0 vr inn opout ibias vdd vdd hound_opamp

* loop break between the op-amp and drive
Vinj drive opout dc 0 ac 0
Iinj 0 opout dc 0 ac 0

* loads on drive: the ladder's first capacitor into the first pair, the output buffer's gate, wire
XCl nl drive sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Rl nl vref 3.2Meg
Cbuf drive 0 50f
Cwdrive drive 0 50f

* wire loads between blocks
Cwibias ibias 0 60f
Cwinn inn 0 10f
Cwvf vf 0 20f
Cwvr vr 0 20f

* whole oscillator at code 8, broken between the op-amp output (wopout) and drive (wdrive), on the same
* stand-in bias lines; only this copy's ladder draws from vbn
Vwt3 wtrim3 0 {vdd}
XWdiv vdd vss vdd wvref hound_divider
XWladder vdd vss wdrive wn1 wn2 wnode3 wvref vbn vss vss vss wtrim3 hound_ladder
XWfollow vdd vss ibias vdd wnode3 wvref wvf wvr hound_follower
XWgain vdd vss wvf wvr winn wdrive vdd vss hound_gain
XWopamp vdd vss wvr winn wopout ibias vdd vdd hound_opamp
XWout vdd vss wdrive wout ibias vdd hound_outbuf
Cwload wout 0 10p
Vwinj wdrive wopout dc 0 ac 0
Iwinj 0 wopout dc 0 ac 0
Cwwdrive wdrive vss 40f
Cwwnode3 wnode3 vss 15f
Cwwvf wvf vss 20f
Cwwvr wvr vss 20f
Cwwinn winn vss 10f
Cwvbn vbn vss 30f
Cwwvref wvref vss 40f

.control
save vf vr inn drive opout vinj#branch wopout wdrive vwinj#branch

* voltage injection
alter @vinj[acmag]=1
alter @vwinj[acmag]=1
ac dec 50 1 100meg
let va = v(opout)
let vb = v(drive)
let wva = v(wopout)
let wvb = v(wdrive)

* current injection
alter @vinj[acmag]=0
alter @vwinj[acmag]=0
alter @iinj[acmag]=1
alter @iwinj[acmag]=1
ac dec 50 1 100meg
let ib = -i(vinj)
let ia = ib - 1
let wib = -i(vwinj)
let wia = wib - 1

* closed stage, driven on vf
alter @iinj[acmag]=0
alter @iwinj[acmag]=0
alter @vsig[acmag]=1
ac dec 50 1 100meg

* 50 points a decade from 1 Hz put 10 kHz at index 200 and 100 kHz at index 250
if abs(real(frequency[200]) - 10e3) gt 1 or abs(real(frequency[250]) - 100e3) gt 10
  echo "error: frequency grid is not the one the figures index"
  quit 1
end

* loop gain, Tian's combination of the two injections
let tv = -ac1.va/ac1.vb
let ti = -ac2.ia/ac2.ib
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)

* Rf's distributed capacitance against Cf puts a notch in the loop gain, which can then cross
* 0 dB three times, so the margin is the worst over every crossing
let npoints = length(tdb)
let k = 1
let pmworst = 1000
let crossings = 0
let firstcross = 0
while k < npoints
  if (tdb[k-1] ge 0 and tdb[k] lt 0) or (tdb[k-1] lt 0 and tdb[k] ge 0)
    let fraction = tdb[k-1]/(tdb[k-1] - tdb[k])
    let pmcross = 180 + tph[k-1] + fraction*(tph[k] - tph[k-1])
    if pmcross lt pmworst
      let pmworst = pmcross
    end
    if crossings eq 0
      let firstcross = real(frequency[k-1]) + fraction*real(frequency[k] - frequency[k-1])
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings eq 0
  echo "error: the loop gain never crosses 0 dB"
  quit 1
end
let crossk = firstcross/1e3
let pmstage = pmworst
echo "phase_margin_stage_deg = $&pmstage"
echo "loop_cross_khz = $&crossk"
echo "loop_crossings = $&crossings"

* the same in the whole oscillator, over the crossings above 100 kHz; below, the loop through the
* ladder is the oscillation itself. The margin is taken into -180 to 180 degrees.
let wtv = -ac1.wva/ac1.wvb
let wti = -ac2.wia/ac2.wib
let wtloop = (wtv*wti - 1)/(wtv + wti + 2)
let wtdb = db(wtloop)
let wtph = 180/pi*cph(wtloop)
let k = 251
let pmwhole = 1000
let wcrossings = 0
let wcross = 0
while k < npoints
  if (wtdb[k-1] ge 0 and wtdb[k] lt 0) or (wtdb[k-1] lt 0 and wtdb[k] ge 0)
    let fraction = wtdb[k-1]/(wtdb[k-1] - wtdb[k])
    let pmcross = 180 + wtph[k-1] + fraction*(wtph[k] - wtph[k-1])
    while pmcross gt 180
      let pmcross = pmcross - 360
    end
    while pmcross le -180
      let pmcross = pmcross + 360
    end
    if pmcross lt pmwhole
      let pmwhole = pmcross
      let wcross = real(frequency[k-1]) + fraction*real(frequency[k] - frequency[k-1])
    end
    let wcrossings = wcrossings + 1
  end
  let k = k + 1
end
if wcrossings eq 0
  echo "error: the op-amp's loop in the whole oscillator never crosses 0 dB above 100 kHz"
  quit 1
end
let wcrossm = wcross/1e6
let wt100k = wtdb[250]
echo "phase_margin_ladder_deg = $&pmwhole"
echo "ladder_cross_mhz = $&wcrossm"
echo "ladder_crossings = $&wcrossings"
echo "ladder_loop_db_100k = $&wt100k"
let pmrow = pmstage
if pmwhole lt pmrow
  let pmrow = pmwhole
end
echo "phase_margin_deg = $&pmrow"

* the op-amp's own differential gain, from its pins in the closed stage
let aol = v(opout)/(v(vr) - v(inn))
let adc = db(aol[0])
let gbw = abs(aol[250])*0.1
echo "adc_db = $&adc"
echo "gbw_mhz = $&gbw"

* closed stage at 10 kHz, gain and lag against an ideal inverter
let hstage = v(opout)/v(vf)
let sgain = abs(hstage[200])
let slag = -180/pi*ph(-hstage[200])
echo "stage_gain = $&sgain"
echo "stage_phase_deg = $&slag"
.endc
.end
