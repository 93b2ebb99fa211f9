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

Every figure in the table below is from one run, the whole CI run (`.ci/run` on a clean clone) of commit 3119f2d.
hound_ladder is drawn (`layout/hound_ladder.tcl`, built by `make layout`) and every figure that simulates it uses
the netlist that signoff extracts from that layout, with capacitance. The other blocks are simulated from their
schematics with estimated wire loads, and the controller runs as RTL under Icarus (as kit cells in `powerdown`).
Corners are tt 1.8 V 27 C, slow (ss, res and cap high) 1.62 V 0 C and fast (ff, res and cap low) 1.98 V 70 C. The
mismatch rows use fixed-seed samples.

![hound_ladder as drawn](doc/ladder_layout.png)

The ladder's layout (above, about 170 by 248 um) holds the three 31 um MIM squares at the bottom, the three pairs in
their own p-wells over one deep n-well, and the bias array of 165 units with its cascodes and trim switches. The
picture is rendered from the built layout by `make plot-layout` (`scripts/plot_layout.py`).

![Output at tt, code 8](doc/osc_tt.png)

The output plot is made by `python3 scripts/plot_osc.py` (it needs matplotlib) from the waveform of `osc` at tt
in the CI run of commit 3119f2d.

| Figure | Limit | tt | slow | fast | Bench | Ladder |
|---|---|---|---|---|---|---|
| Frequency at code 8 | 8.5 to 12.5 kHz | 10.00 kHz | 9.54 kHz | 10.59 kHz | osc | extracted |
| Frequency at code 8, eight mismatch samples | 8.5 to 12.5 kHz | 9.62 to 10.34 kHz (sigma 2.3 %) | | | osc | extracted |
| Frequency at code 8, 27 C and 1.8 V on the corner's process | | 10.00 kHz | 9.48 kHz | 10.64 kHz | trim | extracted |
| Frequency error after one-point trim | at most 6 % | 0.03 % (code 8) | 0.02 % (code 10) | 0.37 % (code 6) | trim | extracted |
| Drift at code 8, 0 to 70 C | at most 800 ppm/C at tt | 70 ppm/C | | | drift | extracted |
| Wake-up from enable | at most 3 ms | 0.77 ms | 0.67 ms | 0.87 ms | osc | extracted |
| Swing into 10 pF | at least 200 mVpp | 886 mVpp | 898 mVpp | 879 mVpp | osc | extracted |
| Swing, eight mismatch samples | at least 200 mVpp | 834 to 925 mVpp | | | osc | extracted |
| THD at out (not a row; the stretch row is the model's) | -30 dBc goal | -28.1 dBc | -27.6 dBc | -29.1 dBc | osc | extracted |
| Active power | at most 20 uW at tt | 18.0 uW | | | osc | extracted |
| Power-down current | at most 100 nA at fast | | | 4.24 nA | powerdown | extracted |
| Op-amp phase margin, lesser of its two loops | at least 60 deg | 77.4 deg | 78.2 deg | 69.1 deg | loop | extracted |
| Op-amp GBW | at least 1.5 MHz | 4.41 MHz | 4.30 MHz | 4.55 MHz | loop | none |
| Pair phase margin | at least 60 deg | 112.0 deg | 112.1 deg | 112.0 deg | pair | none (schematic pair) |
| Reference start-up to 2 % | at most 500 us | 200 us | 185 us | 210 us | startup | none |
| Ladder's critical gain at code 8 | at most 33 | 30.70 | 31.03 | 30.55 | ladder (signoff/ladder.toml) | extracted |
| Loop gain at 180 deg, code 0 / code 15 | at least 1.10 | 1.33 / 1.24 | 1.42 / 1.35 | 1.24 / 1.14 | loopgain | extracted |
| Loop's 180 deg frequency at code 8 over supply, I_PTAT held | at most 1 % (goal 0.5 %) | 0.47 % | 0.55 % | 0.40 % | loopgain | extracted |
| I_PTAT over supply | at most 1 % (goal 0.5 %) | 0.070 % | 0.041 % | 0.060 % | startup | none |
| Bias chain's ratio at code 8, sigma/mean of 20 samples | at most 2 % | 0.90 % | 0.97 % | 0.84 % | chain | extracted |

The last four rows and the loop's phase margin through the ladder are the project's own rows in
`signoff/hound.toml`; the others are the specification's. The controller's bench and reset test pass (no failures,
no unknown outputs). `signoff run signoff/ladder.toml` ends SIGNOFF PASS (DRC clean in the kit's KLayout deck and
Magic's full rules, LVS matched, the critical gain met on the extracted ladder at every corner, and the planted
layout fault caught). `signoff run signoff/hound.toml` ends SIGNOFF OPEN, with only the rows of
`signoff/pending` open: the model's rows, pre-trim reach, the controller's flow and the model's planted fault, which
are not built yet. The five crossings of `doc/crossings.rst` were run outside CI.

The AC benches (`loop`, `loopgain`, `pair`, and also `ladder` and `chain`) bias the loop from a PTAT stand-in
(`benches/standin_bias.inc`) in place of hound_ref, because ngspice cannot linearise around the switched-capacitor
reference. The stand-in is set at each corner to the current that hound_ref settles to there in its own transient
(the `startup` bench): it is proportional to absolute temperature and to the MIM's capacitance per area, from
22.07 nA at tt. At the three corners it lies within 0.3 % of the figure of `startup` in the CI run (22.07,
22.56 and 22.29 nA, read from `chain` on nominal devices as its tail current over its ratio, against 22.07, 22.62
and 22.27 nA). Every figure those benches give is also exercised in transient by `osc` and `trim` with the
reference itself.

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in
`signoff/pending`. CPU times are in `doc/cpu_time.rst`, the crossings in `doc/crossings.rst`, the design review in
`doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below installed:

    make sim     # the whole circuit at the typical corner: frequency, swing, wake-up, THD and power
    make test    # unit tests, the controller's builds, and the sign-off of every configuration in signoff/

`make sim` builds the controller for Icarus and the ladder's layout, and runs the `osc` bench once at tt on
nominal devices; on a fresh clone of commit 3119f2d it took 191 s of wall time and 190 s of CPU on one core.

## Sign-off

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim), Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the sky130A kit under `PDK_ROOT`. `signoff run signoff/hound.toml` runs
every bench at every corner and holds each figure to the locked limits in `signoff/hound.limits.toml`. Its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, so the design is not signed off yet. `.ci/run` installs what it uses, builds everything from source, runs
`make test` with an empty HOME and prints `signoff/pending`.
