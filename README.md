# HOUND

HOUND is a SKY130 hard macro that makes a 10 kHz sine for the modulator bias-control loop of an optical-link
transceiver. It is an RC phase-shift oscillator whose three resistors are subthreshold differential pairs, each tied
as a follower so that it looks like a grounded resistor R = 2nU_T/I to a mid-rail reference. Their tail currents
come from a beta multiplier whose resistor is a capacitor switched by the 200 kHz clock, so the frequency is set by a
capacitor ratio, the clock and a mirror ratio that a 4-bit trim moves in steps of 1/(32 + code). It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, has a power-down pin and a ready flag.

## Block diagram

```
 clk --+-- NAND(en) --> hound_ctrl ---- run, release, ready
       +--------------> hound_phases -- phi1 phi2 --> hound_ref -- vbn, ibias --> every bias leg
 en -------------------> hound_ctrl

 vdd - hound_divider - vref -+--> hound_ladder <-- trim[3:0], vbn
                             |      drive -C- n1 -C- n2 -C- node3   (a pair to vref on n1, n2, node3)
                             |                                  |
                             +--> hound_follower (replica)      hound_follower (main)
                                           vr                   vf
                                           +--> hound_opamp <---+ through hound_gain (Rin, Rf, start hold)
                                                    |
                                                  drive --> hound_outbuf --> out (10 pF)
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 200 kHz reference clock, full swing |
| en | input | enable, active high; low is power-down and clears the controller |
| trim0 to trim3 | input | frequency trim, binary, code 8 is mid-scale |
| out | output | sine into 10 pF |
| ready | output | high once the wake-up count has run out, low in power-down |

Each leaf cell is a hand-written SPICE subcircuit under `ip/` with the reason for each size beside the device, and
`ip/hound.spice` connects them. The controller is SystemVerilog in `rtl/hound_ctrl.sv`; the long benches run it as
RTL under Icarus through d_cosim, and the power-down bench runs its Yosys netlist of kit cells at transistor level.

## Results

All figures are from the schematics with estimated wire loads (no block is drawn yet), nominal devices
(`--samples 0`), from `signoff sim signoff/hound.toml BENCH --corner CORNER --samples 0` at commit 258253f for
`osc`, `trim`, `drift`, `loop`, `loopgain` and `pair`, and at commit 935f8cb for `startup` and `powerdown`.
Corners are tt 1.8 V 27 C, slow (ss) 1.62 V 0 C and fast (ff) 1.98 V 70 C. The mismatch rows come from the whole
`signoff run` in CI on commit 70a9e13 (eight fixed-seed samples at tt), whose other figures equal those below.

![Output at tt, code 8](doc/osc_tt.png)

The plot is made by `python3 scripts/plot_osc.py` from the waveform of the `osc` run at tt (it needs matplotlib).

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Frequency at code 8 | 8.5 to 12.5 kHz | 9.67 kHz | 8.65 kHz | 10.87 kHz | osc |
| Frequency at code 8, eight mismatch samples | 8.5 to 12.5 kHz | 8.78 to 10.92 kHz | | | osc (CI run) |
| Swing, eight mismatch samples | at least 200 mVpp | 825 to 926 mVpp | | | osc (CI run) |
| Frequency error after one-point trim | at most 6 % | 0.83 % (code 9) | 5.05 % (code 12) | 2.79 % (code 6) | trim |
| Drift at code 8, 0 to 70 C | at most 800 ppm/C at tt | 440 ppm/C | 713 ppm/C | 248 ppm/C | drift |
| Wake-up from enable | at most 3 ms | 0.89 ms | 0.67 ms | 0.96 ms | osc |
| Swing into 10 pF | at least 200 mVpp | 866 mVpp | 879 mVpp | 838 mVpp | osc |
| Active power | at most 20 uW at tt | 17.9 uW | 16.3 uW | 20.2 uW | osc |
| Power-down current | at most 100 nA at fast | 0.81 nA | 0.61 nA | 2.98 nA | powerdown |
| Op-amp phase margin, lesser of its two loops | at least 60 deg | 73.0 deg | 70.1 deg | 66.5 deg | loop |
| Op-amp GBW | at least 1.5 MHz | 4.42 MHz | 4.27 MHz | 4.58 MHz | loop |
| Pair phase margin | at least 60 deg | 112 deg | 112 deg | 112 deg | pair |
| Reference start-up to 2 % | at most 500 us | 140 us | 150 us | 125 us | startup |
| Loop gain at 180 deg, code 0 / code 15 | at least 1.10 | 1.30 / 1.22 | 1.40 / 1.33 | 1.21 / 1.11 | loopgain |

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their figures
and reasons in `signoff/pending`. CPU times are in `doc/cpu_time.rst`, the design review in
`doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below installed:

    make sim     # the whole circuit at the typical corner: frequency, swing, wake-up and power
    make test    # unit tests, the controller's builds, and the sign-off of every configuration in signoff/

`make sim` builds the controller for Icarus and runs the `osc` bench at tt; it takes about 15 minutes of one core.

## Sign-off

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim), Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the sky130A kit under `PDK_ROOT`. `signoff run signoff/hound.toml` runs
every bench at every corner and holds each figure to the locked limits in `signoff/hound.limits.toml`. Its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, so the design is not signed off yet. `.ci/run` installs what it uses, builds everything from source, runs
`make test` with an empty HOME and prints `signoff/pending`.
