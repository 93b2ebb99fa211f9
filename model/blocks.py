"""Block benches for the model: run the project's plain decks on a command bench's netlist, read their figures."""

import argparse
import cmath
import math
import os
import re
import subprocess
from pathlib import Path

from model.ladder import LadderFamily, ModelError
from model.loop import FREE, Loop, Stage, operating_point

ROOT = Path(__file__).resolve().parent.parent

STAGE_POINTS_KHZ = [1, 2, 3, 5, 7, 8, 9, 10, 11, 12, 13, 15, 20, 30, 40, 60]
LADDER_POINTS_KHZ = [10, 15]
LADDER_CODES = [0, 8, 15]
MIDSCALE = 8

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# what the model reads from each bench
NEEDS = {
    "ladder": ["critical_gain", "f180_khz"] + [f"{name}_{f}k_{part}_code{code}" for code in LADDER_CODES
                                                 for f in LADDER_POINTS_KHZ for name in ("x1", "x2", "x3", "xref")
                                                 for part in ("re", "im")],
    "ladder_ls": [f"ls_{name}_{part}" for name in ("drive", "x1", "x2", "x3", "xref") for part in ("sin", "cos")],
    "stage": ["out_gain", "follower_gain"] + [f"{name}_{f}k{unit}" for f in STAGE_POINTS_KHZ
                                              for name, unit in (("gain", ""), ("lag", "_deg"), ("ref_gain", ""),
                                                                 ("ref_phase", "_deg"))],
    "pair_iv": ["isat_na", "vs_mv", "r_mohm", "n_pair", "phase_deg", "n_unit"],
    "chain": ["ratio", "tail_na"] + [f"ratio_code{code}" for code in range(16)],
    "ref_short": ["iptat_na"],
    "loopgain": ["gain_code0", "gain_code15", "f180_code0_khz", "f180_code15_khz"],
    "noise": [f"out_noise_{f}k_nv" for f in (8, 9, 10, 11, 12)],
}


def read_figures(text, source):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{source}: {name} = {value} is not a number") from error
    return figures


def compose(deck, header, netlist, parameters=None):
    """A runnable copy of a plain bench deck: its title, then the header and netlist, then its body.

    The project's decks include their fragments by paths from the project's root; the copy runs in another
    folder, so those paths are made absolute. parameters replace the values of the deck's own .param names.
    """
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the bench deck {deck}: {error.strerror}") from error
    if not lines:
        raise ModelError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, flags=re.I)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:.9g}", text, flags=re.M)
        if count != 1:
            raise ModelError(f"{deck} has no single .param {name}")
    return text


def run_bench(name, folder, header, netlist, tag="", parameters=None):
    """Run benches/NAME.sp in folder on the given header and netlist; returns every figure it printed."""
    folder = Path(folder)
    stem = f"{name}{tag}"
    deck = folder / f"{stem}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist, parameters))
    log = folder / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|fatal", text, flags=re.M | re.I):
        raise ModelError(f"ngspice failed on {deck}, see {log}")
    return required(name, read_figures(text, log), log)


def required(name, figures, source):
    """figures, once every figure that the model reads from bench name is there and finite."""
    missing = [figure for figure in NEEDS.get(name, []) if figure not in figures]
    if missing:
        raise ModelError(f"{source}: the {name} bench printed no {', '.join(missing)}")
    bad = [figure for figure in NEEDS.get(name, []) if not math.isfinite(figures[figure])]
    if bad:
        raise ModelError(f"{source}: {', '.join(bad)} not finite")
    return figures


AMPLITUDE_VARIABLE = "HOUND_DRIVE_AMPLITUDE"


def amplitude_source(bench, argv=None, environ=None):
    """A command bench's regulated amplitude source, from --amplitude or HOUND_DRIVE_AMPLITUDE; None runs free."""
    parser = argparse.ArgumentParser(prog=bench)
    parser.add_argument("--amplitude", help="regulated drive amplitude: mV peak, or BENCH.FIGURE in mV")
    source = parser.parse_args(argv).amplitude
    if source is None:
        source = (os.environ if environ is None else environ).get(AMPLITUDE_VARIABLE, "")
    return source.strip() or None


def drive_amplitude(source, run):
    """The regulated drive amplitude in V peak, from source: a number in mV, or BENCH.FIGURE in mV.

    A figure is read from run(bench), which runs that bench at the model's corner; the amplitude loop's
    detector bench prints its balance as balance_mv.
    """
    text = str(source).strip()
    match = re.fullmatch(r"([a-z]\w*)\.(\w+)", text, flags=re.I)
    if match:
        bench, figure = match.groups()
        figures = run(bench)
        if figure not in figures:
            raise ModelError(f"the {bench} bench printed no {figure}")
        value = figures[figure]
    else:
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"drive amplitude {text!r} is neither a number in mV nor BENCH.FIGURE") from error
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"drive amplitude from {text!r} is {value} mV; it must be positive and finite")
    return 1e-3 * value


def ladder_from(figures, chain):
    benches = {}
    for code in LADDER_CODES:
        samples = []
        for f in LADDER_POINTS_KHZ:
            phasors = [complex(figures[f"{name}_{f}k_re_code{code}"], figures[f"{name}_{f}k_im_code{code}"])
                       for name in ("x1", "x2", "x3")]
            reference = complex(figures[f"xref_{f}k_re_code{code}"], figures[f"xref_{f}k_im_code{code}"])
            samples.append((2 * math.pi * f * 1e3, phasors, reference))
        benches[code] = samples
    return LadderFamily(benches, {code: chain[f"ratio_code{code}"] for code in LADDER_CODES})


def large_signal_phasors(figures):
    """Fundamental phasors of drive, the three nodes and vref from the ladder bench's large-signal run."""
    # a sin + b cos is the phasor b - ja
    def phasor(name):
        return complex(figures[f"ls_{name}_cos"], -figures[f"ls_{name}_sin"])

    return phasor("drive"), [phasor(name) for name in ("x1", "x2", "x3")], phasor("xref")


def stage_from(figures):
    return Stage([f * 1e3 for f in STAGE_POINTS_KHZ], [figures[f"gain_{f}k"] for f in STAGE_POINTS_KHZ],
                 [figures[f"lag_{f}k_deg"] for f in STAGE_POINTS_KHZ],
                 [figures[f"ref_gain_{f}k"] for f in STAGE_POINTS_KHZ],
                 [figures[f"ref_phase_{f}k_deg"] for f in STAGE_POINTS_KHZ])


class Model:
    """The oscillator at one corner and sample, from its block benches' figures."""

    def __init__(self, benches):
        self.benches = benches
        for name in ("ladder", "stage", "pair_iv", "chain"):
            if name not in benches:
                raise ModelError(f"the model needs the {name} bench")
        chain = benches["chain"]
        if chain["ratio"] <= 0 or any(chain[f"ratio_code{code}"] <= 0 for code in range(16)):
            raise ModelError("the chain's ratios must be positive")
        self.pair_vs = 1e-3 * benches["pair_iv"]["vs_mv"]
        self.family = ladder_from(benches["ladder"], chain)
        # the loop adds its own third harmonic until refine() has put it into the calibration
        self.third = True
        self.ladder = self.family.at(chain[f"ratio_code{MIDSCALE}"])
        self.stage = stage_from(benches["stage"])
        # the AC benches' bias: the stand-in's current, which the chain bench draws from the mirror's diode
        self.standin_na = chain["tail_na"] / chain["ratio"]

    def bias_scale(self, bias):
        """Pair conductance against the AC benches' stand-in: 'standin', or 'reference' (ref_short's I_PTAT)."""
        if bias == "standin":
            return 1.0
        if bias != "reference":
            raise ModelError(f"unknown bias {bias!r}")
        if "ref_short" not in self.benches:
            raise ModelError("the model needs the ref_short bench for the reference's I_PTAT")
        current = self.benches["ref_short"]["iptat_na"]
        if current <= 0:
            raise ModelError(f"I_PTAT from ref_short is {current} nA, not positive")
        return current / self.standin_na

    def refine(self, rerun, bias="reference"):
        """Calibrate the large-signal ladder at the loop's own operating point and third harmonic.

        rerun(parameters) runs the ladder_ls bench with its drive set and returns its figures. A first
        solution, on every pair's tanh alone and the model's own third harmonic, gives the drive's amplitude,
        frequency and third harmonic; ladder_ls then drives the ladder with exactly that, and the first pair's
        admittance beyond its tanh, and vref's pick-up, are fitted to its fundamentals. The third harmonic's
        effect is then in the calibration, so the loop no longer adds it.
        """
        loop = self.loop(MIDSCALE, bias)
        frequency, amplitude = loop.steady_state()
        omega = 2 * math.pi * frequency
        loop.gain(omega, amplitude)
        third = complex(loop.third_harmonic[3])
        # the model's drive is A cos(wt) + |D3| cos(3wt + arg D3); the bench's is ls_amp sin(wt) + ...
        if not 5e3 <= frequency <= 20e3:
            raise ModelError(f"the first solution's {frequency:.5g} Hz lies outside ladder_ls's 5 to 20 kHz")
        parameters = {"ls_amp": amplitude, "ls_freq": frequency, "ls_third": abs(third),
                      "ls_third_deg": math.degrees(cmath.phase(third)) - 180}
        figures = required("ladder_ls", rerun(parameters), "ladder_ls bench at the operating point")
        ratio = self.benches["chain"][f"ratio_code{MIDSCALE}"]
        self.family.calibrate(ratio, omega, *large_signal_phasors(figures), self.pair_vs)
        self.third = False
        return parameters

    def loop(self, code=MIDSCALE, bias="reference"):
        if not 0 <= code <= 15 or int(code) != code:
            raise ModelError(f"trim code {code} out of 0..15")
        ratio = self.benches["chain"][f"ratio_code{code}"] * self.bias_scale(bias)
        return Loop(self.family.at(ratio), self.stage, self.pair_vs, third=self.third)

    def frequency(self, code, mode=FREE, drive_amplitude=None):
        """Oscillation frequency (Hz) at code on the reference's I_PTAT, free-running or regulated."""
        return operating_point(self.loop(code), mode, drive_amplitude)[0]
