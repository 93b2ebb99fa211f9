"""reach bench: the block benches at 27 C and 1.8 V on the corner's process, then the model at every code.

With a drive amplitude (--amplitude, or HOUND_DRIVE_AMPLITUDE, as for the model bench) the model runs
regulated at that amplitude, and a figure's source bench runs at 27 C and 1.8 V as well.
"""

import sys
from pathlib import Path

from hound_tran import RunError, environment, header_at

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, trim  # noqa: E402
from model.blocks import MIDSCALE, Model, amplitude_source, drive_amplitude, run_bench  # noqa: E402
from model.ladder import ModelError  # noqa: E402
from model.loop import FREE, REGULATED, operating_point  # noqa: E402

BLOCKS = ["ref_short", "pair_iv", "chain", "ladder", "stage"]


def main(argv=None):
    source = amplitude_source("reach", argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header = header_at(env["SIGNOFF_HEADER"], 27, 1.8, folder / "reach.header.spice")
        benches = {name: run_bench(name, folder, header, env["SIGNOFF_NETLIST"]) for name in BLOCKS}
        mode, target = FREE, None
        if source is not None:
            mode = REGULATED
            target = drive_amplitude(source, lambda bench: run_bench(bench, folder, header, env["SIGNOFF_NETLIST"]))
        model = Model(benches)
        model.refine(
            lambda parameters: run_bench("ladder_ls", folder, header, env["SIGNOFF_NETLIST"], "_operating", parameters))
        frequencies = {code: model.frequency(code, mode, target) for code in trim.CODES}

        best = trim.best(frequencies)
        ideal, trimmed, _ = trim.search(frequencies.get)
        if mode == REGULATED:
            loop = model.loop(MIDSCALE)
            f_small, _ = loop.small_signal()
            _, _, factor = operating_point(loop, REGULATED, target)
    except (RunError, ModelError, ValueError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1

    figures = [(f"f_code{code}_hz", frequencies[code]) for code in trim.CODES]
    figures += [("best_code", best), ("best_error_pct", trim.error_pct(frequencies[best])),
                ("code_ideal", ideal), ("trim_code", trimmed),
                ("trim_error_pct", trim.error_pct(frequencies[trimmed]))]
    if mode == REGULATED:
        figures += [("drive_amplitude_mv", 1e3 * target),
                    ("pull_code8_pct", 100 * (frequencies[MIDSCALE] / f_small - 1)),
                    ("stage_factor_code8", factor)]
    return measure.print_figures(figures, "reach")


if __name__ == "__main__":
    sys.exit(main())
