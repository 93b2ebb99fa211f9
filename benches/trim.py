"""trim bench: one-point trim at 27 C and 1.8 V on the corner's process, then the trimmed code at the corner."""

import os
import sys

from hound_tran import RunError, environment, run, run_many

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import trim  # noqa: E402


def main():
    try:
        env = environment()
        measured = {}
        measured[trim.MIDSCALE], _ = run("trim_code8", trim.MIDSCALE, 27, 1.8)
        ideal, codes = trim.candidates(measured[trim.MIDSCALE])
        at_trim = float(env["SIGNOFF_TEMP"]) == 27 and float(env["SIGNOFF_VDD"]) == 1.8

        # The candidates run side by side, and only the chosen code then runs at the corner.
        todo = {code: (f"trim_code{code}", code, 27, 1.8) for code in codes if code not in measured}
        measured.update({code: result[0] for code, result in run_many(todo, side_by_side=2).items()})
        code = trim.best({code: measured[code] for code in codes})
        # at the trim's own conditions the corner run is the trim run
        if at_trim:
            final = measured[code]
        else:
            final, _ = run(f"trim_corner_code{code}", code, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"])
    except (RunError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"f_code8_hz = {measured[trim.MIDSCALE]:.6g}")
    print(f"code_ideal = {ideal:.4g}")
    print(f"code = {code}")
    print(f"f_trimmed_hz = {measured[code]:.6g}")
    print(f"f_corner_hz = {final:.6g}")
    print(f"error_pct = {trim.error_pct(final):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
