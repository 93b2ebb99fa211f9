HOUND agc_det: the amplitude detector against d and q of known amplitude, with and without a phase error

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc
.include benches/ladder_diode.inc

* vref from the divider, vr from the replica follower
Xdiv vdd vss run vref hound_divider
Xfollow vdd vss ibias run vref vref vf vr hound_follower

* clock for the phases, and release after a 100 us hold
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 2.495u 5u)
Rclk clks clk 1k
Xphases vdd vss clk run phi1 phi2 hound_phases
Vrel rels 0 PWL(0 0 100u 0 100.005u {vdd})
Rrel rels release 1k

* d and q about mid-supply through 1 kohm, 10 kHz
* none during the hold, as in the macro, the nominal amplitude from 0.1 to 0.9 ms, then a ramp from 0.6 to
* 3 times it until 2.1 ms
.param anom=0.15 perr=0
Bamp amp 0 V={anom}*((time < 0.9m) ? (1 - exp(-max(time - 100u, 0)/20u)) : 0.6 + 2.4*min(time - 0.9m, 1.2m)/1.2m)
Bd dsrc 0 V={vdd/2} + v(amp)*sin(2*pi*10k*time)
Bq qsrc 0 V={vdd/2} + v(amp)*sin(2*pi*10k*time - (90 + perr)*pi/180)
Rd dsrc d 1k
Rq qsrc q 1k
Xagc vdd vss ibias vbn vref vr phi1 phi2 run release d q vctl hound_agc
Cwd d vss 20f
Cwq q vss 20f
Cwvctl vctl vss 20f

.control
save v(vdd) v(amp) v(xagc.vint) v(xagc.eover) v(xagc.eatt) v(xagc.sd) v(xagc.sdh) v(xagc.sq) v(xagc.sqh)

* quadrature: ripple at the nominal amplitude, then balance and attack on the ramp
tran 0.5u 2.1m 0 0.5u
let sum = v(xagc.sd) - v(xagc.sdh) + v(xagc.sq) - v(xagc.sqh)
meas tran sum_avg avg sum from=0.6m to=0.9m
meas tran sum_pp pp sum from=0.6m to=0.9m
let ripple_pct = 50*sum_pp/sum_avg
let half = v(vdd)[0]/2
* the integrator turns where the error current changes sign; the attack comparator's last upward crossing,
* because the 2f ripple can make it chatter first
meas tran over_t min_at v(xagc.vint) from=0.95m to=2.1m
meas tran att_t when v(xagc.eatt)=half rise=last from=0.95m
meas tran balance find v(amp) at=over_t
meas tran attack find v(amp) at=att_t
let balance_mv = 1e3*balance
let attack_ratio = attack/balance
echo "balance_mv = $&balance_mv"
echo "attack_ratio = $&attack_ratio"
echo "ripple_pct = $&ripple_pct"
destroy all

* 10 degrees of phase error between d and q
alterparam perr=10
reset
tran 0.5u 0.9m 0 0.5u
let sum = v(xagc.sd) - v(xagc.sdh) + v(xagc.sq) - v(xagc.sqh)
meas tran sum_avg avg sum from=0.6m to=0.9m
meas tran sum_pp pp sum from=0.6m to=0.9m
let ripple_phase_pct = 50*sum_pp/sum_avg
echo "ripple_phase10_pct = $&ripple_phase_pct"
.endc
.end
