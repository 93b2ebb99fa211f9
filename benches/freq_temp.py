"""freq_temp bench: frequency at code 8 at five temperatures from 0 to 70 C on the corner's process and supply."""

import sys

from hound_tran import RunError, environment, run_many

TEMPERATURES = (0, 17.5, 35, 52.5, 70)
CODE = 8


def label(temp):
    return f"{temp:g}".replace(".", "p")


def main():
    try:
        env = environment()
        runs = run_many({temp: (f"freq_temp_{label(temp)}c", CODE, temp, env["SIGNOFF_VDD"])
                         for temp in TEMPERATURES}, side_by_side=2)
    except RunError as error:
        print(f"freq_temp: {error}", file=sys.stderr)
        return 1

    for temp in TEMPERATURES:
        frequency, swing = runs[temp]
        print(f"f_{label(temp)}c_hz = {frequency:.6g}")
        print(f"swing_{label(temp)}c_mvpp = {swing * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
