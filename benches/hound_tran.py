"""Whole-circuit transient runs for the command benches (trim, drift): write a deck, run ngspice, measure."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CONTROLLER = ROOT / "build" / "ctrl" / "hound_ctrl_cosim.spice"

DECK = """HOUND {name}: whole circuit at code {code}, {temp} C, {vdd} V
.include {header}
.include {netlist}
.include {root}/ip/hound.spice
.include {controller}

Vdd vdd 0 {vdd}

* 200 kHz clock and enable, through a source impedance
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 2.495u 5u)
Rclk clks clk 1k
Ven ens 0 PWL(0 0 100u 0 100.005u {vdd})
Ren ens en 1k

* trim code
{trim}
Xhound vdd 0 clk en t0 t1 t2 t3 out ready hound
Cload out 0 10p

.control
save v(out) v(en)
* the controller's XSPICE bridges would cut trtol to 1 for every device; keep the default of 7
set xtrtol=7
tran 1u {stop}
linearize v(out) v(en)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(out) v(en)
.endc
.end
"""


class RunError(Exception):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)} (run under signoff)")
    return {name: os.environ[name] for name in names}


def trim_lines(code, vdd):
    if not 0 <= code <= 15:
        raise RunError(f"trim code {code} out of 0..15")
    lines = []
    for bit in range(4):
        if code >> bit & 1:
            lines.append(f"Vt{bit} t{bit}s 0 {vdd}\nRt{bit} t{bit}s t{bit} 1k")
        else:
            lines.append(f"Rt{bit} t{bit} 0 1k")
    return "\n".join(lines)


def header_at(header, temp, vdd, path):
    """Copy the corner's header with temperature and supply replaced, process and mismatch kept."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise RunError(f"{header}: expected one .temp and one .param vdd line")
    Path(path).write_text(text)
    return path


def simulate(name, code, temp, vdd, stop="2.5m"):
    """Run the whole circuit from enable; returns the time and v(out) columns of its waveform."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    if not CONTROLLER.exists():
        raise RunError(f"{CONTROLLER} is missing (make build)")

    header = header_at(env["SIGNOFF_HEADER"], temp, vdd, folder / f"{name}.header.spice")
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, code=code, temp=temp, vdd=vdd, header=header,
                                netlist=env["SIGNOFF_NETLIST"], root=ROOT, controller=CONTROLLER,
                                trim=trim_lines(code, vdd), stop=stop))

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|fatal", text, flags=re.M | re.I):
        raise RunError(f"ngspice failed on {deck}, see {log}")
    try:
        time, columns = measure.read_wrdata(folder / f"{name}.txt", ["v(out)"])
    except measure.MeasureError as error:
        raise RunError(f"{name}: {error}") from error
    return time, columns["v(out)"]


def run(name, code, temp, vdd, stop="2.5m", window=0.5e-3):
    """Run the whole circuit from enable and return (frequency, swing) over the last window.

    At 2.5 ms the frequency over the last 0.5 ms lies within 0.01 % of a 6 ms run's last millisecond
    at tt and slow, which is all that trim and drift read.
    """
    time, out = simulate(name, code, temp, vdd, stop)
    try:
        start = time[-1] - window
        return measure.frequency(time, out, start), measure.swing(time, out, start)
    except measure.MeasureError as error:
        raise RunError(f"{name}: {error}") from error


def run_many(jobs, side_by_side=2):
    """Run several whole-circuit runs, at most side_by_side at a time, one ngspice process (one thread) each.

    jobs maps a key to the arguments of run(); returns the key mapped to run()'s result. Any failed run
    raises its RunError after all have finished, so no run is left behind.
    """
    with ThreadPoolExecutor(max_workers=max(min(len(jobs), side_by_side), 1)) as pool:
        futures = {key: pool.submit(run, *args) for key, args in jobs.items()}
    return {key: future.result() for key, future in futures.items()}
