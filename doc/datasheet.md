# HOUND datasheet

HOUND is a SKY130 hard macro that makes a 10 kHz sine for the modulator bias-control loop of an optical-link
transceiver. It is an RC phase-shift oscillator whose three resistors are subthreshold differential pairs, each
tied as a follower so that it looks like a grounded resistor R = 2nU_T/I to a mid-rail reference. Their tail
currents come from a beta multiplier whose resistor is a capacitor switched by the 200 kHz clock, so the frequency
is a capacitor ratio times the clock, set to 10 kHz by a 4-bit trim in steps of 1/(32 + code). It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, draws 11.6 uW at tt (signoff sim of osc at commit 939adaa), and has a
power-down input and a ready output.

All figures below come from simulation in ngspice 45 with the sky130A models. The ladder core (hound_ladder) is
drawn and its figures use the netlist extracted from its layout, with capacitance; the other blocks are simulated
from their schematics with estimated wire loads. Each figure names the run that made it. "CI run" means the run of
`.ci/run` on a clean clone of commit 279ccd2 (`doc/cpu_time.rst`). That run predates the cut of the main follower
to 1.06 uA and of the output follower to 0.44 uA (README, Results), which took the power at tt from 18.07 to
11.63 uW and left frequency, swing and wake-up within 0.5 % at tt. A figure that names a later run, such as the CI run
of commit 1b5dfcd, is from that run, on the circuit as it stands; the others were not rerun since.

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

The follower and the inverting stage (Rf/Rin = 56) give node3 a gain of about 46 back to drive. The loop's
small-signal gain at its zero-phase frequency is then 1.14 to 1.42 over corners and codes, and the first pair's tanh
compression absorbs the excess, so the output settles near 0.9 Vpp without any amplitude control loop.

![hound_ladder as drawn](ladder_layout.png)

The ladder's layout (about 168 by 250 um) holds the three 31 um MIM squares at the bottom, the three pairs in their
own p-wells over one deep n-well, and the common-centroid bias array of 165 units with its cascodes and trim
switches (`make plot-layout`).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | supply | 0 V | ground |
| clk | input | full swing, 200 kHz | reference clock of the switched-capacitor bias; the frequency is proportional to it |
| en | input | CMOS | high runs the macro; low is power-down and clears the controller; low while vdd ramps (below) |
| trim0 to trim3 | input | CMOS | frequency trim, binary, trim3 the most significant; code 8 is mid-scale |
| out | output | sine about vdd/2 | the oscillator through a native follower, into up to 10 pF |
| ready | output | CMOS | high 512 clocks after run, when the amplitude has long settled; low in power-down |

en must be held low until vdd is within its range. The controller has no power-on clear: only en low clears its
synchroniser and its counter. With en high while vdd ramps, or tied to vdd, the counter starts wherever the ramp
leaves it; from a count of 128 or more release rises together with run, before the reference has settled, and from
a count of 512 or more the counter holds, so ready is high from the first clocks and says nothing about the output.
The benches hold en low for their first 100 us, which clears the controller, so every figure in this datasheet,
the wake-up and ready timing among them, assumes a controller cleared by en low once vdd is up.

The trim pins are meant to be static. A change of code while the oscillator runs was not simulated, so change
them while en is low.

## Electrical characteristics

Limits are the specification's. Corners: tt is typical process at 1.8 V and 27 C, slow is ss with high resistor and
capacitor corners at 1.62 V and 0 C, fast is ff with low resistor and capacitor corners at 1.98 V and 70 C. Mismatch
figures are over fixed-seed samples. "Extracted" means the whole circuit with the ladder's extracted layout; "model"
means the Python model fed by block benches at the same corner; "schematic" means a block bench on schematics.

The table is from the CI run of commit 2432108, whose circuit differs from commit 279ccd2 by Rin in two halves,
the ladder's n1 and n2 pins and the controller's share of the active power. The trim row alone is from the CI run
of commit 1b5dfcd, whose circuit is the one this datasheet describes. Its codes at slow and fast are from
`signoff sim signoff/hound.toml trim` at those corners on commit 3a47ded (same circuit), which gave the same errors,
1.609 and 0.454 %; at tt the trim conditions are the corner's own, and code 8's 10089 Hz is the 0.89 %.

| Row | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Frequency after one-point trim, error from 10 kHz (CI run of commit 1b5dfcd) | at most 6 % | 0.89 % (code 8) | 1.61 % (code 11) | 0.45 % (code 5) | trim | extracted |
| Drift at code 8, 0 to 70 C | at most 800 ppm/C at tt | 68 ppm/C |  |  | drift | extracted |
| Best code's error before trim, 20 samples a corner | at most 2 % | worst 1.38 % over the 60 |  |  | reach | model |
| Wake-up from enable | at most 3 ms | 0.77 ms | 0.67 ms | 0.96 ms | osc | extracted |
| Swing into 10 pF | at least 200 mVpp | 879 mVpp | 892 mVpp | 871 mVpp | osc | extracted |
| Swing, eight mismatch samples | at least 200 mVpp | 821 to 919 mVpp |  |  | osc | extracted |
| Active power, controller included | at most 20 uW at tt | 18.07 uW |  |  | osc | extracted |
| Power-down current | at most 100 nA at fast |  |  | 4.24 nA | powerdown | extracted |
| Model against transistors, frequency at code 8 | at most 3 % | 0.60 % | 0.36 % | 0.47 % | model | model and extracted |
| THD at out (stretch row) | at most -30 dBc | -27.5 dBc | -27.2 dBc | -28.2 dBc | model | model |
| THD at out, transistors (not a row) |  | -28.1 dBc | -27.6 dBc | -29.2 dBc | model | extracted |
| Frequency at code 8 | 8.5 to 12.5 kHz | 10044 Hz | 9579 Hz | 10642 Hz | osc | extracted |
| Frequency at code 8, eight mismatch samples | 8.5 to 12.5 kHz | 9645 to 10321 Hz |  |  | osc | extracted |
| Frequency at code 8, 27 C and 1.8 V on the corner's process (not a row) |  | 10045 Hz | 9517 Hz | 10686 Hz | trim | extracted |
| Op-amp phase margin, lesser of its two loops | at least 60 deg | 77.3 deg | 78.2 deg | 69.0 deg | loop | extracted |
| Op-amp gain-bandwidth | at least 1.5 MHz | 4.41 MHz | 4.30 MHz | 4.55 MHz | loop | schematic |
| Pair phase margin | at least 60 deg | 112.0 deg | 112.1 deg | 112.0 deg | pair | schematic |
| Reference start-up to 2 % | at most 500 us | 200 us | 185 us | 210 us | startup | schematic |
| Ladder's critical gain at code 8 (signoff/ladder.toml) | at most 33 | 30.72 | 31.04 | 30.57 | ladder | extracted |
| Loop gain at zero phase, code 0 / code 15 | at least 1.10 | 1.32 / 1.24 | 1.41 / 1.34 | 1.24 / 1.14 | loopgain | extracted |
| Loop's zero-phase frequency over supply, I_PTAT held | at most 1 % (goal 0.5 %) | 0.47 % | 0.55 % | 0.40 % | loopgain | extracted |
| I_PTAT over supply | at most 1 % (goal 0.5 %) | 0.070 % | 0.041 % | 0.060 % | startup | schematic |
| Bias chain's ratio at code 8, sigma/mean of 20 samples | at most 2 % | 0.90 % | 0.97 % | 0.84 % | chain | extracted |
| Model against the AC benches, critical gain | at most 0.5 % | 0.11 % | 0.04 % | 0.17 % | model | model and extracted |
| Model against the AC benches, 180 degree frequency | at most 0.5 % | 0.11 % | 0.07 % | 0.15 % | model | model and extracted |
| Model against the AC benches, loop gain, code 0 | at most 0.5 % | 0.03 % | 0.05 % | 0.12 % | model | model and extracted |
| Model against the AC benches, loop gain, code 15 | at most 0.5 % | 0.18 % | 0.43 % | 0.01 % | model | model and extracted |
| Controller's bench failures and unknown outputs after reset | none | 0 and 0 |  |  | logic | RTL |
| Controller's worst setup and hold slack, slow and fast Liberty | at least 0 | 4994.8 ns and 0.208 ns |  |  | flow | routed |
| Controller's routing and DRC violations | none | 0 |  |  | flow | routed |

THD is a stretch row of the specification and is missed: the model gives -27.5, -27.2, -28.2 dBc and the transistors
-28.1, -27.6, -29.2 dBc at tt, slow and fast. The cause is the heavy compression that absorbs an excess loop gain of 1.14
to 1.42 (design review R13 in `doc/design_review.rst`).

Noise is not simulated in transient (ngspice has no periodic noise analysis). The model turns the `.noise` density
of the opened loop at the op-amp's output into phase noise with Leeson's formula, with the loop's own phase slope as
its Q, and into period jitter for white noise. These are estimates, from the `model` bench in the CI run:

| Estimate | tt | slow | fast |
|---|---|---|---|
| Loop noise at drive, opened (nV/rtHz) | 16887 | 15779 | 18608 |
| Loaded Q | 0.72 | 0.71 | 0.71 |
| Phase noise at 100 Hz (dBc/Hz) | -56 | -57 | -54 |
| Phase noise at 1 kHz (dBc/Hz) | -76 | -77 | -74 |
| Period jitter, rms (ns) | 159 | 149 | 174 |

## Wake-up and ready

The controller counts clock cycles from en, so its timing is in clocks and scales with the clock period.

| Event | Clocks after en rises | At 200 kHz |
|---|---|---|
| run rises: bias, divider, followers and op-amp start | 2 | 10 us |
| release rises: drive is let go from vss and the loop starts | 130 | 0.65 ms |
| ready rises | 514 | 2.57 ms |

The reference settles to within 2 % of its current in 185, 200, 210 us (slow, tt, fast) after run. Release then steps
drive from vss to its working level, and the step starts the oscillation at close to its final amplitude. Wake-up,
from en to the swing within 10 % of its final value, is 0.78, 0.67, 0.97 ms at tt, slow and fast (limit 3 ms, extracted,
CI run of commit 1b5dfcd). The model, which integrates the nonlinear ladder in time from the release step, predicted
0.67, 0.67, 0.88 ms in the CI run of commit 279ccd2. ready therefore comes 1.6 to 1.9 ms after the output has
settled.

![Wake-up at tt](wakeup_tt.png)

## Trim

The trim sets each pair's tail to 32 + code units of a 24-unit diode on I_PTAT, so the frequency steps in
proportion to 32 + code, from about 0.8 to 1.175 times the mid-scale frequency. Trim once, at 27 C and 1.8 V: measure
the frequency at code 8, compute code = 40 x 10 kHz / f - 32, and keep whichever of that code and its neighbour
lands nearer 10 kHz. The `trim` bench does exactly this on transistors, and the model runs the same search.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model (Hz) | 7991 | 8250 | 8509 | 8769 | 9029 | 9290 | 9552 | 9814 | 10077 | 10340 | 10605 | 10869 | 11134 | 11401 | 11668 | 11934 |
| transistors (Hz) | 7996 |  |  |  |  |  |  |  | 10003 |  |  |  |  |  |  | 11778 |

The model's figures are from the `reach` bench at tt on nominal devices in the CI run. The transistor figures at
codes 0, 8 and 15 are from `signoff sim datasheet/hound.toml codes --corner tt --samples 0` (three whole-circuit runs)
on commit 8759a3f, whose circuit is the CI run's. In the model the step is 3.2 % at code 0 and 2.3 % at code 15,
so the best code lands within 1.6 % of 10 kHz wherever the untrimmed frequency falls inside the range.

![Frequency against code at tt](codes_tt.png)

After the trim, the frequency is 0.89, 1.61 and 0.45 % from 10 kHz at tt, slow and fast, with the code chosen at
27 C and 1.8 V and then held at the corner's own supply and temperature (codes 8, 11 and 5; limit 6 %, CI run of
commit 1b5dfcd). At a fixed code it moved about 70 ppm/C on typical process in the run of the plot below:

![Frequency against temperature at tt](freq_temp_tt.png)

The temperature plot is from `make plots` (the `freq_temp` bench, five whole-circuit runs at tt and 1.8 V) on commit
89f0dc9, whose circuit is the CI run's.

## Power-down

With en low the controller holds run, release and ready low and gates the clock at its input, so nothing toggles
inside the macro even with clk running.

| Block or pin | In power-down |
|---|---|
| hound_ref | off, with vbn held at vss, so the ladder's tails carry no current |
| hound_divider | the string's foot switch is open, so it draws no current and vref rises to vdd |
| followers and output buffer | headers off |
| drive | held at vss by the start hold |
| out | pulled to vss through a weak device (W/L 0.42/1) |
| ready | low |
| clk, trim0 to trim3 | gate loads only |

The supply current in power-down with the clock running is 4.24 nA at fast (limit 100 nA at fast and 70 C,
CI run), at code 15 with every trim switch on. en rising starts the wake-up above from a cold state.

## Clock

The clock must be a full-swing square wave at 200 kHz; the benches drive it through 1 kohm with 5 ns edges. The frequency of the output is proportional to the clock's, so clock accuracy goes straight
into the frequency before trim.

The clock must run while en is high. The bias current is the switched capacitor's, so it decays when the clock
stops: in a whole-circuit run at tt with the clock held low for 20, 100 and 500 us, I_PTAT fell to 20.3, 10.1 and
2.0 nA from 22.1 nA, and the output's swing and frequency were disturbed for up to 0.6 ms after the clock returned
(`doc/crossings.rst`, `make clock-gap` on commit 89f0dc9). ready does not fall during a gap, so it does not report
the disturbance. After any gap in the clock, cycle en and wait for ready. Only
tt was run, so slow and fast are not characterised.

## Output waveform

![Output at tt, code 8](osc_tt.png)

The plot shows out at tt over the 3 ms run from enable and its last millisecond (`scripts/plot_osc.py` on
the `osc` waveform of the CI run of commit 2432108).
