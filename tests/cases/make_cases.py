"""Writes the synthetic waveforms in tests/cases/ for the measurement tests (python3 tests/cases/make_cases.py)."""

import math
from pathlib import Path

HERE = Path(__file__).parent
HEADER = "time v(out) v(en) i(vdd)"
STEP = 2e-6
STOP = 3e-3
ENABLE_ON = 0.2e-3
ENABLE_OFF = 2.9e-3


def enable(t):
    return 1.8 if ENABLE_ON <= t < ENABLE_OFF else 0.0


def write(name, rows):
    with open(HERE / name, "w") as handle:
        handle.write(HEADER + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def oscillator(amplitude, frequency=10e3, supply=-5e-6, stop=STOP):
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        a = amplitude(t - ENABLE_ON) if t >= ENABLE_ON else 0.0
        rows.append((t, 0.9 + a * math.sin(2 * math.pi * frequency * (t - ENABLE_ON)), enable(t), supply))
    return rows


def distorted(name, levels, frequency=9.67e3, step=1e-6, stop=STOP):
    """A settled sine at frequency with harmonics at the given dBc, a 200 kHz ripple and the usual columns."""
    amplitude = 0.25
    phases = {2: 0.7, 3: 2.1, 4: 1.3, 5: 0.4}
    rows = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        value = 0.9
        if t >= ENABLE_ON:
            phase = 2 * math.pi * frequency * (t - ENABLE_ON)
            value += amplitude * math.sin(phase)
            for number, level in levels.items():
                value += amplitude * 10 ** (level / 20) * math.sin(number * phase + phases[number])
            # clock feedthrough at -60 dBc, not a harmonic of the fundamental
            value += amplitude * 1e-3 * math.sin(2 * math.pi * 200e3 * t)
        rows.append((t, value, enable(t), -5e-6))
    write(name, rows)


def main():
    # growing envelope, 0.25 V peak, tau 0.3 ms: within 10 % at tau*ln(10) = 0.691 ms
    write("sine_growing.txt", oscillator(lambda x: 0.25 * (1 - math.exp(-x / 0.3e-3))))

    # decaying from a large start step toward 0.25 V peak: within 10 % at 0.3 ms * ln(20) = 0.899 ms
    write("sine_decaying.txt", oscillator(lambda x: 0.25 * (1 + 2 * math.exp(-x / 0.3e-3))))

    # 5 kHz, to tell a factor of 2
    write("sine_5k.txt", oscillator(lambda x: 0.1, frequency=5e3))

    # truncated after 1.5 cycles of the settled window
    rows = oscillator(lambda x: 0.25)
    write("truncated.txt", [row for row in rows if row[0] <= ENABLE_ON + 0.15e-3])

    # garbled: one row cut short and one with text
    lines = [HEADER] + [" ".join(f"{value:.9e}" for value in row) for row in rows[:400]]
    lines[200] = lines[200][:30]
    lines[300] = lines[300].replace("e-", "x-", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")

    (HERE / "empty.txt").write_text("")

    # no oscillation: flat output after enable
    write("flat.txt", oscillator(lambda x: 0.0))

    # harmonics of a compressed sine: h2 -30 dBc and h3 -40 dBc, THD -29.59 dBc
    distorted("sine_h2_h3.txt", {2: -30.0, 3: -40.0})

    # the same with h2 6 dB lower, to tell a factor of 2 in power
    distorted("sine_h2_low.txt", {2: -36.0, 3: -40.0})


if __name__ == "__main__":
    main()
