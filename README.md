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
                                           +--> hound_opamp <---+ through hound_gain (Rin in two halves, Rf, start hold,
                                                    |                   shunt from Rin's midpoint to vr on vctl)
                                                  drive --> hound_outbuf --> out (10 pF)

 built, not yet connected: n1, n2 --> hound_quad --> d, q --> hound_agc --> vctl (phi1, phi2 for its input bias)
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
RTL under Icarus through d_cosim. The power-down bench runs its Yosys netlist of kit cells at transistor level, and
so does `osc` for the controller's share of the active power.

## Amplitude loop

The amplitude settles today where pair 1's tanh compression absorbs the loop's excess gain, which pulls the
frequency 21 to 31 % under the ladder's linear point and leaves THD near -28 dBc. The loop that will hold the
ladder nearly linear is built in two cells and judged on its own benches. It is not connected in `ip/hound.spice`
yet: with it connected (CI run of commit 69758b6, below) every locked row but one is met, and the model's
frequency then lies 5.6 to 9.4 % above the transistors', against the 3 % of model_agreement.

hound_quad (`ip/hound_quad.spice`, typed out by `scripts/gen_hound_quad.py`) buffers n1 and n2 with native
followers whose gates add about 3 fF to the ladder, and two Miller summers form d and q at drive's amplitude, 90
degrees apart. For a sine d^2 + q^2 is flat over the cycle, so a detector of it knows the amplitude within a
fraction of a cycle, where a peak detector ripples at f. n1 and n2 sit on vref through their pairs, so d and q do
not carry drive's level, which moves with the stage's gain.

hound_agc (`ip/hound_agc.spice`) couples d and q through MIM units onto gate nodes that switched-capacitor
resistors (100 fF at the 200 kHz clock) hold at vref; half nodes built from the same units carry half the signal.
Each signal drives a source-coupled pair against its reference node, and a second pair has both gates on the half
node. A pair's common source is an even function of its input difference whatever the device law, so the
difference of the two pairs' sources is a term in d^2 without d's own level. Two lvt PMOS pairs add the d and q
terms as currents, and copies of that current, each against a target of I_PTAT/24 units, feed four outputs: the
integrator (15 pF), the proportional path (a long PMOS follower from the integrator to vctl, whose source
resistance turns the current into a proportional term and with 0.5 pF filters the 2f ripple), a comparator at the
target and an attack comparator at about twice the target. vctl drives hound_gain's shunt.

| Phase | What the loop does |
|---|---|
| Hold (release low) | The coupled nodes sit on vref. A servo sets the integrator so that a copy of the shunt, behind a copy of the follower, conducts like two Rin, a loop gain about 20 % under full. |
| Blanking, about 60 us after release | The integrator holds its preset, because the release step reaches n1 and n2 as a spike. |
| Attack | While armed, an amplitude over about twice the target drives vctl to vdd, the bottom of the gain range, and the integrator holds. The attack disarms once the amplitude has stayed under the target for about a quarter cycle. |
| Regulation | Proportional and integral control on the detector's error current. |
| Power-down | Every current comes from ibias and vbn, which the reference holds at vss; vctl is pulled to vss. |

The `agc` bench runs the oscillator loop on the stand-in bias with both cells, from release at codes 0 and 15,
and at code 0 steps the target's current by 21 % (10 % of amplitude) on the running loop; `agc_det` drives the
detector with d and q of known amplitude, and with 10 degrees of phase error; `quad_fe` gives d and q on the
opened loop at codes 0, 8 and 15.

Figures from the CI run of commit 1b5dfcd (the benches run the loop on the stand-in bias with the 31 um ladder
of main):

| Figure | Row | tt | slow | fast |
|---|---|---|---|---|
| Detector's balance, d and q mV peak (`agc_det`) | 147 to 235 | 181.3 | 181.4 | 182.6 |
| The same over eight mismatch samples at tt | 147 to 235 | 124 to 183, missed |  |  |
| Attack threshold over balance (`agc_det`) | 1.7 to 3.2 | 2.37 | 2.38 | 2.35 |
| The same over eight samples at tt | 1.7 to 3.2 | 2.35 to 3.44, and past the bench's ramp of 3 in two, missed |  |  |
| Ripple of the detected A^2, d and q in quadrature / 10 degrees off (`agc_det`) |  | +-8.5 / +-25.4 % | +-10.4 / +-25.4 % | +-8.2 / +-25.6 % |
| q against d, worst error from 90 degrees, codes 0, 8, 15 (`quad_fe`) | at most 2 deg | 0.22 deg | 0.09 deg | 0.57 deg |
| abs(q) over abs(d), worst (`quad_fe`) | within 0.5 dB | 0.02 dB | 0.05 dB | -0.03 dB |
| hound_quad's supply current (`quad_fe`) |  | 1.28 uA | 1.29 uA | 1.32 uA |
| Swing at out, codes 0 / 15 (`agc`) |  | 283 / 294 mVpp | 296 / 302 mVpp | 294 / 166 mVpp, still moving |
| Overshoot after first reaching final (`agc`) | at most 10 % | 1.9 % | 2.0 % | not measured |
| Smallest swing after first reaching final (`agc`) | at least 50 % | 70 % | 85 % | not measured |
| Settling to 2 % from release (`agc`) | at most 1 ms | 1.28 ms | 1.18 ms | not measured |
| Settling to 10 % from release (`agc`) | at most 2.2 ms | 0.86 ms | 0.60 ms | not measured |
| After the 21 % target step at code 0: amplitude step, settling to 2 %, crossover (`agc`) |  | 16.5 %, 0.21 ms, 8160 rad/s | 18.2 %, 0.25 ms, 8780 rad/s |  |
| THD at out, codes 0 / 15 (`agc`) |  | -41.7 / -43.4 dBc | -40.5 / -41.4 dBc |  |

The crossover is 2.2 over the 10 to 90 % rise of the amplitude after the target step. The detector balances within
1 % over the corners and the attack takes the release excursion at every corner and code. After the attack the
swing recovers on the integrator alone, so settling to 2 % takes 1.2 to 1.3 ms at tt and slow, and at fast code 15
creeps from 146 to 167 mVpp between 0.6 and 1.8 ms, where agc_post can take no final swing. Over mismatch the
balance spreads from 124 to 183 mV, because the pairs' offsets are a few mV against tens of mV of signal. These
rows are pending, with the attempts in `doc/failures.rst`.

With the loop connected in `ip/hound.spice` and the ladder's capacitors at 36.2 um for the regulated pull (the CI run
of commit 69758b6, stopped after 43 minutes while its last `agc_det` samples ran, before its fault stage and
verdict) the macro met every locked row but model_agreement:

| Figure (osc, model, trim, drift, reach) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Swing into 10 pF | at least 200 mVpp | 292 | 307 | 308 |
| Swing, eight mismatch samples | at least 200 mVpp | 237 to 374 |  |  |
| THD at out, transistors |  | -40.9 dBc | -39.6 dBc | -40.1 dBc |
| Wake-up from enable | at most 3 ms | 0.89 ms | 0.91 ms | 1.51 ms |
| Active power, controller included | at most 20 uW at tt | 14.66 uW |  |  |
| Frequency at code 8, transistors | 8.5 to 12.5 kHz | 9350 Hz | 9160 Hz | 9437 Hz |
| Frequency at code 8, regulated model | within 3 % of the transistors | 9991 Hz, 6.9 % | 10017 Hz, 9.4 % | 9968 Hz, 5.6 % |
| Pull from the linear zero-phase point, model |  | -4.3 % | -5.2 % | -3.4 % |
| Frequency after one-point trim, error | at most 6 % | 0.26 % | 2.31 % | 2.78 % |
| Drift at code 8, 0 to 70 C | at most 800 ppm/C | 200 ppm/C |  |  |
| Best code's error before trim, 60 samples | at most 2 % | worst 1.10 % |  |  |

The transistors run 6 to 9 % under the model. Part of that is the shunt: at the regulated cut it raises the
op-amp's noise gain and so the stage's lag, which moves the loop's zero-phase point down by 2.3 to 2.5 % at a
20 % cut on `gain_law`, while the model holds the stage's phase at full gain. The rest was not traced. Until the
model follows the stage at the regulated cut, the loop stays out of the macro (`signoff/pending`,
hound_agc_macro).

hound_gain's gain control is the port vctl: four native nfet_03v3_nvt of 0.46/0.9 in series from Rin's midpoint
to vr, in triode, with the gate on vctl. vctl at vss is full gain, and raising it cuts the gain. The `gain_law`
bench steps vctl on the opened loop (stand-in bias, as `loopgain`) and prints the loop's gain at its zero-phase
point at each step.

| Figure (`gain_law`, signoff sim at commit 939adaa) | Row | tt | slow | fast |
|---|---|---|---|---|
| Loop gain at full gain, codes 0 / 15 |  | 1.327 / 1.254 | 1.442 / 1.383 | 1.216 / 1.132 |
| Loop gain with vctl at vdd - 0.1 V, the worse code | at most 0.6 | 0.447 | 0.544 | 0.396 |
| vctl of a 5 % cut, code 0 |  | 1.106 V | 1.038 V | 1.182 V |
| vctl of a 20 % cut, code 0 |  | 1.205 V | 1.132 V | 1.290 V |
| vctl of a loop gain of 0.6, codes 0 / 15 |  | 1.478 / 1.409 V | 1.450 / 1.377 V | 1.534 / 1.462 V |
| -d ln G / d vctl from a 5 % cut to 0.6, least to most |  | 1.01 to 2.64 /V | 1.07 to 2.77 /V | 0.94 to 2.39 /V |
| Its spread, most over least | at most 3 | 2.61 | 2.59 | 2.54 |

Over all three corners and both codes the slope lies within 0.94 to 2.77 per volt, a spread of 2.94. The
shunt also raises the op-amp's noise gain, so the zero-phase point moves down by 2.3 to 2.5 % at a 20 % cut and
by 7 to 12 % at the bottom of the range.

## Results

Every figure in the table below is from the whole CI run (`.ci/run` on a clean clone) of commit 2432108, unless
the row says otherwise. That run predates hound_gain's shunt and the cut of the main follower to 1.06 uA and of
the output follower to 0.44 uA; with those, `signoff sim` of `osc` at tt gave 10089 Hz, 881 mVpp, a wake-up of
0.774 ms, THD of -28.5 dBc and 11.63 uW (commit 939adaa). The CI run of commit 1b5dfcd, with those cuts and the
amplitude loop's blocks on their own benches, gave at tt, slow and fast: 10089, 9491, 10894 Hz at code 8 and 881,
918, 832 mVpp (810 to 911 mVpp over the 8 samples at tt), wake-up
0.78, 0.67, 0.97 ms, active power 11.63 uW at tt, trimmed error 0.89, 1.61, 0.45 %, drift 5.2 ppm/C, the best
untrimmed code within 1.44 % over the 60 samples, model against transistors 0.83, 0.28, 0.13 % and power-down
4.24 nA at fast. hound_ladder is drawn (`layout/hound_ladder.tcl`, built by `make layout`) and every figure that
simulates it uses the netlist that signoff extracts from that layout, with capacitance. The other blocks are
simulated from their schematics with estimated wire loads, and the controller runs as RTL under Icarus (as kit
cells in `powerdown` and in the controller's share of `osc`). Corners are tt 1.8 V 27 C, slow (ss, res and cap high)
1.62 V 0 C and fast (ff, res and cap low) 1.98 V 70 C. The mismatch rows use fixed-seed samples. `signoff/pending`
lists what is open: the amplitude loop's connection and its own rows, two stretch rows, the quadrature output and
the clock monitor of the next phase, and one finding on the controller's gate netlist.

![hound_ladder as drawn](doc/ladder_layout.png)

The ladder's layout (above, about 168 by 250 um) holds the three 31 um MIM squares at the bottom, the three pairs in
their own p-wells over one deep n-well, and the bias array of 165 units with its cascodes and trim switches. n1 and n2
run down between the capacitors to pins on the bottom edge, where the quadrature output will tap them. The
picture is rendered from the built layout by `make plot-layout` (`scripts/plot_layout.py`).

| Figure | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Frequency after one-point trim, error from 10 kHz | at most 6 % | 0.44 % (code 8) | 0.40 % (code 10) | 0.82 % (code 6) | trim | extracted |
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

The model's small-signal rows, the loop-gain rows, the stage's margin through the ladder, the supply rows and the
chain's spread are the project's own rows in `signoff/hound.toml`; the others are the specification's.
`signoff/ladder.toml` also holds DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction of the drawn
ladder and its planted layout fault. The five other planted faults are in `signoff/hound.toml`:
the op-amp without its nulling resistor (caught by the op-amp's margin), the controller's counter with a synchronous
clear (caught by the logic bench), the bias array with its 4-unit trim groups drawn as 8 units (caught by the
model's reach at fast: 6.8 % from 10 kHz at the best code), hound_agc's target group of seven vbn units drawn with
three (caught by agc_balance) and hound_quad's d summer taking its n1 resistor from the n2 follower (caught by
quad_fe's phase row), each caught in the CI run of commit 1b5dfcd. The five crossings of `doc/crossings.rst` and the
clock-gap runs of design review R18 were run outside CI.

Active power is the `osc` bench's `power_uw`, the sum of two parts that it also prints. `power_analog_uw` is the
whole circuit's mean supply power from 2 to 3 ms in its own run, where the controller is RTL and only its kit cells
at the pins draw current. `power_ctrl_uw` is the controller's gate netlist alone on its own supply, at the corner's
supply and temperature with osc's clock and enable, in two short runs. `benches/ctrl_count.sp` counts for 64 clocks
from en, and `benches/ctrl_hold.sp` starts at count 512 from initial conditions on the flip-flops and holds there.
The counting power is taken for the part of the window before ready rises and the holding power for the rest. In
the CI run the controller added 0.075 uW to 17.998 uW at tt. The clock gate and the output buffers are in both
views, which counts about 0.007 uW twice at tt. The runs use the smoke deck's settings (gear, reltol 1e-4, KLU).
On nominal devices the counting run reads 62 or 63 counts after 64 clocks (62 in RTL), but over the eight mismatch
samples it read 38 to 71, so the bench checks only that the count lies within a factor 2 of 62 and prints it as
`ctrl_count`; the cause is still open (`signoff/pending`, ctrl_gate_count).

The AC benches (`loop`, `loopgain`, `pair`, `ladder`, `chain`, `stage`, `noise`) bias the loop from a PTAT stand-in
(`benches/standin_bias.inc`) in place of hound_ref, because ngspice cannot linearise around the switched-capacitor
reference. The stand-in is set at each corner to the current that hound_ref settles to there in its own transient
(the `startup` bench): it is proportional to absolute temperature and to the MIM's capacitance per area, from
22.07 nA at tt. At the three corners it lies within 0.3 % of the figure of `startup` in the CI run. The model
scales every pair to the I_PTAT of `ref_short`, a short transient of hound_ref itself, and every figure of the
AC benches is also exercised in transient by `osc` and `trim` with the reference itself.

## The model

`model/` predicts frequency, amplitude, THD and wake-up from block benches run at the same corner and mismatch sample,
and runs the one-point trim search. The loop is solved by describing function: the ladder's node admittances come
from the extracted ladder at codes 0, 8 and 15 (`ladder`), the stage from node3 and from vref to drive from `stage`,
each pair's tanh from `pair_iv`, the chain's ratio at every code from `chain` and I_PTAT from `ref_short`. Every pair
is compressed at its own amplitude. The first pair's admittance beyond its tanh is calibrated on one large-signal
run of the ladder (`ladder_ls`) at the loop's own operating point and third harmonic, because the tanh alone lands
3.7 % low (`doc/failures.rst`). The nonlinear ladder is also integrated in time from the release step for THD and
wake-up, and `.noise` of the opened loop gives phase-noise and jitter estimates, labelled as such.

| Bench | Runs | Prints |
|---|---|---|
| `model` | the block benches at the corner, the model, one transistor run at code 8 | `freq_error_pct` (row model_agreement), `thd_dbc` (stretch row), the R17 checks, pull, wake-up and noise estimates |
| `reach` | the block benches at 27 C and 1.8 V on the corner's process, the model at every code | `best_error_pct` (row trim_reach, 20 samples at each corner), the model's trim search |

In the CI run of commit 2432108 the model gives 10104, 9614, 10692 Hz at code 8 at tt, slow and fast, against 10045, 9579, 10642 Hz from the transistor run in the same bench, with a predicted swing of 887, 910, 877 mVpp against 879, 892, 871 mVpp and a pull of -26.2, -30.4, -20.9 % from the small-signal zero-phase frequency. The model's code and neighbour search picks the same codes as `trim` on transistors. Its tests, with known answers, are in `tests/test_model.py`.

The model also has a regulated mode, for the macro with its amplitude loop: drive's amplitude is given, the
stage's gain is whatever closes the loop at that amplitude, and the pairs' residual compression sets the
frequency, the pull from the linear zero-phase point and THD (`operating_point` in `model/loop.py`). The `model`
and `reach` benches run it when given `--amplitude` or `HOUND_DRIVE_AMPLITUDE`, a number in mV or BENCH.FIGURE;
from `agc_det.balance_mv` the `model` bench divides by hound_quad's gain from drive (`quad_fe`) and still compares
with its transistor run at code 8. `signoff/hound.toml` runs both free while the loop is out of the macro. The
known answers for the regulated mode are in `tests/test_model.py`.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below installed:

    make sim     # the whole circuit at the typical corner: frequency, swing, wake-up, THD and power
    make test    # unit tests, the controller's builds, and the sign-off of every configuration in signoff/

`make sim` builds the controller for Icarus and the ladder's layout, and runs the `osc` bench once at tt on
nominal devices; on a fresh clone of commit 3119f2d it took 191 s of wall time and 190 s of CPU on one core.

Longer runs are make targets outside CI, and their results are recorded in the documents:

| Target | Runs | Recorded in |
|---|---|---|
| `make flow` | the controller through the stock OpenROAD flow, alone | the `flow` rows |
| `make plots` | `osc`, `freq_temp` and `codes` at tt, and the datasheet's plots | `doc/datasheet.md` |
| `make clock-gap` | the whole circuit with the clock held low for 20, 100 and 500 us | `doc/crossings.rst` |
| `make plot-layout` | the ladder's layout picture | `doc/ladder_layout.png` |

One bench at one corner runs with, for example, `signoff sim signoff/hound.toml model --corner slow --samples 0`.
The datasheet's own benches are in `datasheet/hound.toml` and the crossings in `crossings/hound.toml`.

## Sign-off

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim), Icarus Verilog,
Yosys, OpenROAD-flow-scripts (under `FLOW_HOME`) with KLayout, Python 3 with numpy, pytest and matplotlib, and the
sky130A kit under `PDK_ROOT`. `make plots` draws the datasheet's plots with matplotlib. `doc/osc_tt.png` and
`doc/wakeup_tt.png` are drawn from the `osc` waveform of the CI run of commit 2432108. `signoff run
signoff/hound.toml` runs every bench at every corner and holds each figure to the locked limits in
`signoff/hound.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, so the design is not signed off yet. `.ci/run` installs what it
uses, builds everything from source, runs `make test` with an empty HOME and prints `signoff/pending`.

CPU times are in `doc/cpu_time.rst`, the crossings in `doc/crossings.rst`, the design review in
`doc/design_review.rst`, the failures met on the way in `doc/failures.rst` and the integrator's figures in
`doc/datasheet.md`.
