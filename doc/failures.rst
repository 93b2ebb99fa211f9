Design failures
===============

Each failure met while building the first cut, with its cause and its fix. Figures name the bench and corner that
showed them; all were run on the schematics with ``--samples 0``.

Loop gain near 1.0 at a stage gain of 40
  Seen: ``loopgain`` at tt gave a small-signal gain near 1.0 at the 180 degree point with Rf/Rin = 40, too little
  for the whole loop to start reliably against the 1.10 row of design review R1.
  Cause: the follower, node and ladder loads take more of the loop gain than the plan's critical gain allowed for.
  Fix: Rf became 50 units of Rin's 200 kohm resistor, a stage gain of 50. It is now 56 units (see the loop gain
  at fast below).

Rf's own capacitance ate the stage's phase margin
  Seen: ``loop`` at tt gave under 10 degrees of phase margin in the inverting stage once Rf was split into 50 units
  with their substrate capacitance.
  Cause: Rf's distributed capacitance to substrate delays its current by about R*C/6, a lag inside the feedback
  path at the loop's crossover.
  Fix: a lead capacitor Cf across Rf (a 9.74 um MIM square for 56 units), scaled with Rf; the stage alone now has
  88 degrees at tt.

Op-amp offset too large for the release step
  Seen: the first op-amp input pair gave an offset spread comparable to the start step it must not disturb.
  Cause: too small a gate area for the kit's threshold mismatch.
  Fix: two 24/2 units a side, 96 um2 a side, for about 0.5 mV sigma.

res_high_po carries no edge capacitance
  Seen: the kit's res_high_po model has the area term only, so a single 10 MOhm instance showed none of the lead
  that design review case 2 of the second review describes.
  Cause: a model limit; the sidewall capacitance appears only after extraction.
  Fix: hound_gain adds the extraction rules' poly perimeter value as a capacitor at every unit node, following the
  kit's field-oxide corner factor, so every bench sees it before layout.

Three 0 dB crossings in the op-amp's ladder loop
  Seen: the loop bench, broken at the op-amp output with the ladder closed, crossed 0 dB three times between
  100 kHz and 10 MHz with the first-cut op-amp, so a single crossing search reported the wrong margin.
  Cause: the ladder's resonance and the stage's own loop overlap in frequency.
  Fix in the measurement: the bench takes the least margin over every crossing above 100 kHz
  (``ladder_crossings`` prints how many there are).

The whole circuit oscillated at MHz instead of 10 kHz
  Seen: ``osc`` at tt with the first-cut op-amp: drive sat between 0 and 0.79 V from release on and the post script
  stopped with "only 2 cycles after enable". ``loop`` with the ladder path closed gave -15.7 degrees at 1.66 MHz.
  Cause: above 100 kHz the ladder capacitors pass drive back to the inverting input with a gain near 0.7, so the
  op-amp runs near unity feedback where its 0.66 uA output stage left no phase margin (second review, case 1).
  Fix: the output stage now carries 94.5 x I_PTAT (about 2.3 uA at tt) and the compensation has a 300 um nulling
  resistor; the ladder-closed margin is 66 degrees at fast and 73 at tt and slow, and the loop bench judges the
  lesser of the two loops.

Active power measured from an unsaved node
  Seen: the power line of ``osc`` could not be measured on its first run.
  Cause: the deck saved i(vdd) but not v(vdd), so the supply average read an absent vector.
  Fix: v(vdd) is saved with the other vectors.

The whole circuit ran at 7.3 kHz at code 8
  Seen: ``osc`` at tt, once the op-amp was stable, gave 7322 Hz at code 8 with a swing of 723 mVpp, while the
  small-signal 180 degree frequency of ``loopgain`` was near 9.9 kHz at code 8.
  Cause: the first pair's tanh compression at this amplitude takes about 25 % off the small-signal frequency, more
  than the 16 % that the plan allowed for.
  Fix: the tails now carry 1.5 x I_PTAT at code 8 instead of about 1.1 x; ``osc`` at tt gives 9668 Hz.

A width ratio is not a current ratio in this kit
  Seen: a 5.5/4 PMOS turn-around in the ladder gave 1.17 times the current, not 1.375, and the end trim steps in
  ``loopgain`` were two thirds of the 1/(32 + code) law.
  Cause: the kit's threshold voltage moves with W, so in weak inversion devices of different widths do not share
  current in the ratio of their widths. The trim groups were single devices of W = 1, 2, 4, 8 and 32, and the vbn
  diode was built from W = 10 units. A ratio set by a threshold difference also drifts as 1/T.
  Fix: every ratio in the ladder's bias is a count of identical units: the vbn diode is 8 units of W/L = 1/4, the
  master has 32 + 1 + 2 + 4 + 8 of the same unit, and the turn-around is 10 : 3 units of a 2/4 PMOS. The end steps
  are now 2.7 % and 1.8 % against the law's 3.1 % and 2.2 % at tt; the rest is the stage's lag, which grows with
  frequency.

Loop gain at fast fell to 1.07 at code 15
  Seen: ``loopgain`` at fast gave 1.07 at code 15 after the tails were raised, under the 1.10 row.
  Cause: at the higher frequency the stage's own lag is larger, so the ladder needs more gain.
  Fix: Rf is 56 units (stage gain 57) with Cf scaled to 9.74 um square; ``loopgain`` gives 1.11 at code 15 at fast
  and 1.22 at tt.

Start-up bench read 168 nA for I_PTAT
  Seen: ``startup`` at tt printed ``iptat_na = 168`` once the vbn diode became 8 units of W/L = 1/4.
  Cause: the bench's vbn load was still one W = 40 device, sized against the old 4 x W = 10 diode, so it copied
  the diode at a different ratio and width.
  Fix: the load is the master's 40 units, of which the metered 8 are the diode's own copy; the bench reads 23.7 nA.
