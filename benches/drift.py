"""drift bench: frequency at code 8 at 0, 27 and 70 C on the corner's process and supply (box method)."""

import sys

from hound_tran import RunError, environment, run_many

TEMPERATURES = (0, 27, 70)
CODE = 8


def main():
    try:
        env = environment()
        # two at a time: the 0 C run is the longest, so 27 and 70 C share the other slot
        runs = run_many({temp: (f"drift_{temp}c", CODE, temp, env["SIGNOFF_VDD"]) for temp in TEMPERATURES},
                        side_by_side=2)
        frequency = {temp: runs[temp][0] for temp in TEMPERATURES}
    except RunError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    span = max(TEMPERATURES) - min(TEMPERATURES)
    drift = (max(frequency.values()) - min(frequency.values())) / frequency[27] / span * 1e6
    for temp in TEMPERATURES:
        print(f"f_{temp}c_hz = {frequency[temp]:.6g}")
    print(f"drift_ppm_per_c = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
