HOUND gain_law: the whole loop's gain at its zero-phase point against hound_gain's vctl, codes 0 and 15

* The loop as loopgain.sp opens it (at drive, on the stand-in bias), with hound_gain's vctl stepped from vss, the
* full-gain end, over the shunt's range to vdd - 0.1 V, the top that the amplitude loop's controller is given.
* It prints the loop gain at each step, the bottom of the range (the worse code), the vctl of a 20 % cut at
* code 0, and the spread of the loop's crossover, the ratio of the largest to the smallest -d ln G / d vctl
* over the span that the amplitude loop uses: from a 5 % cut (the loop settles at a cut of 9 % or more, since
* G is at least 1.10 at full gain) down to G = 0.6, over both codes.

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

* gain control, stepped by the control section
Vctl vctl 0 0

* the loop as ip/hound.spice connects it, opened between the op-amp output and the ladder
Xdiv vdd vss run vref hound_divider
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn dout run vctl hound_gain
Xopamp vdd vss vr inn dout ibias run run hound_opamp
Xout vdd vss dout out ibias run hound_outbuf
Cload out 0 10p
Vinj drive dout dc 0 ac 1

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f
Cwvctl vctl vss 10f

.control
save dout drive vdd
* the steps: vss (full gain), then 0.7 V to vdd - 0.1 V in 20 mV
op
let vsupply = v(vdd)
setplot const
let vtop = op1.vsupply - 0.1
destroy all
let vstart = 0.7
let vstep = 0.02
let nsteps = 1 + floor((vtop - vstart)/vstep + 1e-6)
let vsteps = vector(nsteps)*vstep + vstart
let g0 = vector(nsteps)
let g15 = vector(nsteps)
let f0 = vector(nsteps)
let f15 = vector(nsteps)
let full = vector(2)
let ffull = vector(2)

let ci = 0
while ci < 2
  if ci eq 0
    alterparam code=0
  else
    alterparam code=15
  end
  reset
  * full gain: vctl at vss
  alter @vctl[dc] = 0
  ac dec 400 4k 40k
  let lg = v(dout)/v(drive)
  let ph = 180/pi*cph(lg)
  let gm = mag(lg)
  let fz = -1
  meas ac fz when ph=0
  if fz le 0
    echo "error: no zero-phase point at full gain"
    quit 1
  end
  meas ac gz find gm when ph=0
  let full[ci] = gz
  let ffull[ci] = fz
  destroy all
  let k = 0
  while k < nsteps
    let vc = vsteps[k]
    alter @vctl[dc] = vc
    ac dec 400 4k 40k
    let lg = v(dout)/v(drive)
    let ph = 180/pi*cph(lg)
    let gm = mag(lg)
    let fz = -1
    meas ac fz when ph=0
    if fz le 0
      echo "error: no zero-phase point at a step"
      quit 1
    end
    meas ac gz find gm when ph=0
    if ci eq 0
      let g0[k] = gz
      let f0[k] = fz
    else
      let g15[k] = gz
      let f15[k] = fz
    end
    destroy all
    let k = k + 1
  end
  let ci = ci + 1
end

* the table
let gfull0 = full[0]
let gfull15 = full[1]
let ffull0 = ffull[0]/1e3
let ffull15 = ffull[1]/1e3
echo "gain_full_code0 = $&gfull0"
echo "gain_full_code15 = $&gfull15"
echo "f0_full_code0_khz = $&ffull0"
echo "f0_full_code15_khz = $&ffull15"
let k = 0
while k < nsteps
  let mv = floor(1000*vsteps[k] + 0.5)
  let a = g0[k]
  let b = g15[k]
  echo "gain_code0_mv$&mv = $&a"
  echo "gain_code15_mv$&mv = $&b"
  let k = k + 1
end

* the bottom of the range, the worse code
let bot0 = g0[nsteps-1]
let bot15 = g15[nsteps-1]
let bottom = bot0
if bot15 gt bottom
  let bottom = bot15
end
let ftop0 = f0[nsteps-1]/1e3
let ftop15 = f15[nsteps-1]/1e3
echo "bottom_code0 = $&bot0"
echo "bottom_code15 = $&bot15"
echo "bottom_gain = $&bottom"
echo "vctl_top_v = $&vtop"
echo "f0_bottom_code0_khz = $&ftop0"
echo "f0_bottom_code15_khz = $&ftop15"

* vctl of a 20 % cut at code 0, of a 5 % cut and of G = 0.6 at each code, by linear interpolation
let v20 = -1
let f20 = -1
let v5c0 = -1
let v5c15 = -1
let v06c0 = -1
let v06c15 = -1
let k = 1
while k < nsteps
  if g0[k-1] gt 0.8*gfull0 and g0[k] le 0.8*gfull0 and v20 lt 0
    let v20 = vsteps[k-1] + vstep*(g0[k-1] - 0.8*gfull0)/(g0[k-1] - g0[k])
    let f20 = f0[k-1] + (f0[k] - f0[k-1])*(g0[k-1] - 0.8*gfull0)/(g0[k-1] - g0[k])
  end
  if g0[k-1] gt 0.95*gfull0 and g0[k] le 0.95*gfull0 and v5c0 lt 0
    let v5c0 = vsteps[k-1] + vstep*(g0[k-1] - 0.95*gfull0)/(g0[k-1] - g0[k])
  end
  if g15[k-1] gt 0.95*gfull15 and g15[k] le 0.95*gfull15 and v5c15 lt 0
    let v5c15 = vsteps[k-1] + vstep*(g15[k-1] - 0.95*gfull15)/(g15[k-1] - g15[k])
  end
  if g0[k-1] gt 0.6 and g0[k] le 0.6 and v06c0 lt 0
    let v06c0 = vsteps[k-1] + vstep*(g0[k-1] - 0.6)/(g0[k-1] - g0[k])
  end
  if g15[k-1] gt 0.6 and g15[k] le 0.6 and v06c15 lt 0
    let v06c15 = vsteps[k-1] + vstep*(g15[k-1] - 0.6)/(g15[k-1] - g15[k])
  end
  let k = k + 1
end
if v20 lt 0 or v5c0 lt 0 or v5c15 lt 0
  echo "error: the range does not reach a 20 % cut"
  quit 1
end
echo "vctl_cut20_code0_v = $&v20"
* the shunt raises the op-amp's noise gain and so the stage's lag, which moves the zero-phase point
let f20k = f20/1e3
echo "f0_cut20_code0_khz = $&f20k"
echo "vctl_cut5_code0_v = $&v5c0"
echo "vctl_cut5_code15_v = $&v5c15"
* -1 where the range does not reach 0.6
echo "vctl_g06_code0_v = $&v06c0"
echo "vctl_g06_code15_v = $&v06c15"

* -d ln G / d vctl over the span from the 5 % cut to G = 0.6 (to the top of the range where G stays over
* 0.6), both codes: each 20 mV segment's slope stands at its midpoint, the midpoints inside the span count, and
* at each end of the span the slope is interpolated between the two midpoints about it
let smax = 0
let smin = 1e9
let nseg = nsteps - 1
let mids = vector(nseg)*vstep + vstart + vstep/2
let sl = vector(nseg)
let ci = 0
while ci < 2
  if ci eq 0
    let gg = g0
    let va = v5c0
    let vb = v06c0
  else
    let gg = g15
    let va = v5c15
    let vb = v06c15
  end
  if vb lt 0
    let vb = vtop
  end
  let k = 0
  while k < nseg
    let sl[k] = -(ln(gg[k+1]) - ln(gg[k]))/vstep
    if mids[k] ge va and mids[k] le vb
      if sl[k] gt smax
        let smax = sl[k]
      end
      if sl[k] lt smin
        let smin = sl[k]
      end
    end
    let k = k + 1
  end
  let k = 1
  while k < nseg
    let sa = -1
    if mids[k-1] le va and mids[k] gt va
      let sa = sl[k-1] + (sl[k] - sl[k-1])*(va - mids[k-1])/vstep
    end
    if mids[k-1] le vb and mids[k] gt vb
      let sa = sl[k-1] + (sl[k] - sl[k-1])*(vb - mids[k-1])/vstep
    end
    if sa gt 0
      if sa gt smax
        let smax = sa
      end
      if sa lt smin
        let smin = sa
      end
    end
    let k = k + 1
  end
  let ci = ci + 1
end
let spread = smax/smin
echo "slope_max_per_v = $&smax"
echo "slope_min_per_v = $&smin"
echo "crossover_spread = $&spread"
.endc
.end
