"""reach bench: the block benches at 27 C and 1.8 V on the corner's process, then the model at every code."""

import sys
from pathlib import Path

from hound_tran import RunError, environment, header_at

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, trim  # noqa: E402
from model.blocks import MIDSCALE, Model, run_bench  # noqa: E402
from model.ladder import ModelError  # noqa: E402

BLOCKS = ["ref_short", "pair_iv", "chain", "ladder", "stage"]


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header = header_at(env["SIGNOFF_HEADER"], 27, 1.8, folder / "reach.header.spice")
        benches = {name: run_bench(name, folder, header, env["SIGNOFF_NETLIST"]) for name in BLOCKS}
        model = Model(benches)
        model.refine(
            lambda parameters: run_bench("ladder_ls", folder, header, env["SIGNOFF_NETLIST"], "_operating", parameters))
        frequencies = {code: model.loop(code).steady_state()[0] for code in trim.CODES}

        best = trim.best(frequencies)
        ideal, candidates = trim.candidates(frequencies[MIDSCALE])
        trimmed = trim.best({code: frequencies[code] for code in candidates})
    except (RunError, ModelError, ValueError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1

    figures = [(f"f_code{code}_hz", frequencies[code]) for code in trim.CODES]
    figures += [("best_code", best), ("best_error_pct", trim.error_pct(frequencies[best])),
                ("code_ideal", ideal), ("trim_code", trimmed),
                ("trim_error_pct", trim.error_pct(frequencies[trimmed]))]
    return measure.print_figures(figures, "reach")


if __name__ == "__main__":
    sys.exit(main())
