HOUND loop: op-amp in its inverting stage, loop broken at the op-amp's output by Tian's method, real loads

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}

* bias line as hound_ref makes it, 4 x I_PTAT scaled to the corner's temperature
Bbias vdd ibias I=88n*(temper+273.15)/300.15
XMdn ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* followers' outputs, 10 kohm from vref; the signal enters on vf
Vsig vsig vref dc 0 ac 0
Rvf vsig vf 10k
Rvr vref vr 10k

* stage under test
Xgain vdd 0 vf inn drive vdd hound_gain
Xopamp vdd 0 vr inn opout ibias vdd vdd hound_opamp

* loop break between the op-amp and drive
Vinj drive opout dc 0 ac 0
Iinj 0 opout dc 0 ac 0

* loads on drive: the ladder's first capacitor into the first pair, the output buffer's gate, wire
XCl nl drive sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Rl nl vref 3.2Meg
Cbuf drive 0 50f
Cwdrive drive 0 50f

* wire loads between blocks
Cwibias ibias 0 60f
Cwinn inn 0 10f
Cwvf vf 0 20f
Cwvr vr 0 20f

.control
save vf vr inn drive opout vinj#branch

* voltage injection
alter @vinj[acmag]=1
ac dec 50 1 100meg
let va = v(opout)
let vb = v(drive)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 100meg
let ib = -i(vinj)
let ia = ib - 1

* closed stage, driven on vf
alter @iinj[acmag]=0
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
echo "phase_margin_deg = $&pmworst"
echo "loop_cross_khz = $&crossk"
echo "loop_crossings = $&crossings"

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
