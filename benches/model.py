"""model bench: the block benches at the corner, the model, and one transistor run at code 8.

With a drive amplitude (--amplitude, or HOUND_DRIVE_AMPLITUDE), a number in mV or BENCH.FIGURE such as
agc_det.balance_mv, the model runs regulated at that amplitude instead.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hound_tran
from hound_tran import RunError, environment

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, noise  # noqa: E402
from model.blocks import MIDSCALE, Model, amplitude_source, drive_amplitude, run_bench  # noqa: E402
from model.ladder import ModelError, critical  # noqa: E402
from model.loop import REGULATED, operating_point  # noqa: E402
from model.transient import LadderTransient  # noqa: E402

BLOCKS = ["ref_short", "pair_iv", "chain", "ladder", "stage", "loopgain"]

# release comes 2 synchroniser clocks and N1 = 128 counted clocks after en (rtl/hound_ctrl.sv)
RELEASE_CLOCKS = 2 + 128
CLOCK_HZ = 200e3

# transistor run: long enough for the swing to settle, and its last 0.5 ms for frequency and THD
TRANSISTOR_STOP = "2.5m"
TRANSISTOR_WINDOW = 0.5e-3
MODEL_STOP = 3e-3
MODEL_WINDOW = 1e-3


def error_pct(value, reference):
    return 100 * abs(value / reference - 1)


def main(argv=None):
    source = amplitude_source("model", argv)
    if source is not None:
        return regulated(source)
    try:
        env = environment()
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])

        # the transistor run beside the block benches, which run one after another
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor = pool.submit(hound_tran.simulate, "model_code8", MIDSCALE, env["SIGNOFF_TEMP"],
                                     env["SIGNOFF_VDD"], TRANSISTOR_STOP)
            try:
                benches = {name: run_bench(name, folder, header, netlist) for name in BLOCKS}
            finally:
                time, out = transistor.result()
        model = Model(benches)
        operating = model.refine(
            lambda parameters: run_bench("ladder_ls", folder, header, netlist, "_operating", parameters))

        checks = small_signal_checks(model, benches)

        # large signals at code 8 on the reference's I_PTAT
        loop = model.loop(MIDSCALE)
        f_small, gain_small = loop.small_signal()
        frequency, amplitude = loop.steady_state()
        out_gain = benches["stage"]["out_gain"]
        transient = LadderTransient(loop.ladder, model.stage, model.pair_vs, frequency, vdd)
        times, drive = transient.release(-vdd / 2, MODEL_STOP, frequency)
        start = times[-1] - MODEL_WINDOW
        thd, levels = measure.distortion(times, drive, start)
        f_time = measure.frequency(times, drive, start)
        wakeup = RELEASE_CLOCKS / CLOCK_HZ + measure.wakeup(times, drive, 0.0)
        estimate = noise_estimate(loop, frequency, amplitude, folder, header, netlist)

        transistor_figures = against_transistors(time, out, frequency)
    except (RunError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = checks + [
        ("iptat_na", benches["ref_short"]["iptat_na"]),
        ("pair_vs_mv", benches["pair_iv"]["vs_mv"]),
        ("f_small_hz", f_small),
        ("gain_small", gain_small),
        ("freq_hz", frequency),
        ("pull_pct", 100 * (frequency / f_small - 1)),
        ("freq_first_pass_hz", operating["ls_freq"]),
        ("third_harmonic_pct", 100 * operating["ls_third"] / operating["ls_amp"]),
        ("drive_amplitude_mv", 1e3 * amplitude),
        ("swing_mvpp", 2e3 * amplitude * out_gain),
        ("f_time_hz", f_time),
        ("thd_dbc", thd),
        ("h2_dbc", levels[2]),
        ("h3_dbc", levels[3]),
        ("wakeup_ms", 1e3 * wakeup),
    ] + transistor_figures
    figures += list(estimate.items())
    return measure.print_figures(figures, "model")


def against_transistors(time, out, frequency):
    """The transistor run's figures over its last window, and the model's frequency error against it."""
    start = time[-1] - TRANSISTOR_WINDOW
    f_transistor = measure.frequency(time, out, start)
    return [
        ("f_transistor_hz", f_transistor),
        ("swing_transistor_mvpp", 1e3 * measure.swing(time, out, start)),
        ("thd_transistor_dbc", measure.distortion(time, out, start)[0]),
        ("freq_error_pct", error_pct(frequency, f_transistor)),
    ]


def noise_estimate(loop, frequency, amplitude, folder, header, netlist):
    """The phase-noise estimates, or none where the frequency lies outside the noise bench's table.

    The table spans 8 to 12 kHz. A ladder centred for the other mode runs outside it (code 8 of the
    ladder centred for the regulated loop runs near 7.3 kHz free), and the estimates are no row.
    """
    points = noise.NOISE_POINTS_KHZ
    if 1e3 * points[0] <= frequency <= 1e3 * points[-1]:
        return noise.estimate(loop, frequency, amplitude, folder, header, netlist)
    print(f"model: no noise estimate, {frequency:.5g} Hz lies outside the noise bench's table", file=sys.stderr)
    return {}


def small_signal_checks(model, benches):
    """The model's small-signal figures against the AC benches, on their stand-in bias (design review R17)."""
    f180, gain = critical(model.ladder)
    checks = {"critical_gain": (gain, benches["ladder"]["critical_gain"]),
              "f180_khz": (f180 / 1e3, benches["ladder"]["f180_khz"])}
    for code in (0, 15):
        frequency, loop_gain = model.loop(code, bias="standin").small_signal()
        checks[f"gain_code{code}"] = (loop_gain, benches["loopgain"][f"gain_code{code}"])
        checks[f"f180_code{code}_khz"] = (frequency / 1e3, benches["loopgain"][f"f180_code{code}_khz"])
    figures = []
    for name, (value, bench) in checks.items():
        stem = name.removesuffix("_khz")
        figures += [(name, value), (f"{name}_bench", bench), (f"{stem}_error_pct", error_pct(value, bench))]
    return figures


def quad_gain(figures):
    """hound_quad's gain from drive to d and q at code 8, the mean of the two."""
    try:
        gains = [figures["d_gain_code8"], figures["q_gain_code8"]]
    except KeyError as error:
        raise ModelError(f"the quad_fe bench printed no {error.args[0]}") from error
    gain = sum(gains) / 2
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"hound_quad's gain at code 8 is {gain}")
    return gain


def regulated(source):
    """The model with drive held at the amplitude loop's target, against the transistors at code 8.

    A BENCH.FIGURE source is the detector's balance at d and q, so it is divided by hound_quad's gain from
    drive. Wake-up is left out: with the amplitude held it is the amplitude loop's own settling, which the agc
    bench measures, not the ladder's.
    """
    try:
        env = environment()
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor = pool.submit(hound_tran.simulate, "model_code8", MIDSCALE, env["SIGNOFF_TEMP"],
                                     env["SIGNOFF_VDD"], TRANSISTOR_STOP)
            try:
                benches = {name: run_bench(name, folder, header, netlist) for name in BLOCKS}
                target = drive_amplitude(source, lambda bench: run_bench(bench, folder, header, netlist))
                if "." in str(source):
                    target /= quad_gain(run_bench("quad_fe", folder, header, netlist))
            finally:
                time, out = transistor.result()
        model = Model(benches)
        operating = model.refine(
            lambda parameters: run_bench("ladder_ls", folder, header, netlist, "_operating", parameters))
        checks = small_signal_checks(model, benches)

        # code 8 on the reference's I_PTAT, drive held at the target
        loop = model.loop(MIDSCALE)
        f_small, gain_small = loop.small_signal()
        frequency, amplitude, factor = operating_point(loop, REGULATED, target)
        omega = 2 * math.pi * frequency
        compression = loop.compression(omega, amplitude)
        third = loop.distortion(omega, amplitude)
        estimate = noise_estimate(loop, frequency, amplitude, folder, header, netlist)

        transistor_figures = against_transistors(time, out, frequency)
    except (RunError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # the output follower is taken as linear and flat to 3f, so out carries drive's distortion
    figures = checks + [
        ("iptat_na", benches["ref_short"]["iptat_na"]),
        ("pair_vs_mv", benches["pair_iv"]["vs_mv"]),
        ("f_small_hz", f_small),
        ("gain_small", gain_small),
        ("freq_hz", frequency),
        ("pull_pct", 100 * (frequency / f_small - 1)),
        ("stage_factor", factor),
        ("freq_first_pass_hz", operating["ls_freq"]),
        ("drive_amplitude_mv", 1e3 * amplitude),
        ("swing_mvpp", 2e3 * amplitude * benches["stage"]["out_gain"]),
    ]
    figures += [(f"compression_pair{index}", value) for index, value in enumerate(compression, start=1)]
    figures += [("thd_dbc", 20 * math.log10(third)), ("h3_dbc", 20 * math.log10(third))]
    figures += transistor_figures
    figures += list(estimate.items())
    return measure.print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
