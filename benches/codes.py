"""codes bench: the whole circuit at codes 0, 8 and 15 at the corner, for the datasheet's trim steps."""

import sys

from hound_tran import RunError, environment, run_many

CODES = [0, 8, 15]


def main():
    try:
        env = environment()
        jobs = {code: (f"code{code}", code, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"]) for code in CODES}
        results = run_many(jobs, side_by_side=len(jobs))
    except RunError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        frequency, swing = results[code]
        print(f"f_code{code}_hz = {frequency:.6g}")
        print(f"swing_code{code}_mvpp = {1e3 * swing:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
