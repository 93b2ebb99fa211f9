"""Post script of the osc bench: frequency, swing, wake-up and harmonics from the waveform the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

run_dir = os.environ.get("SIGNOFF_DIR")
if not run_dir:
    sys.exit("osc_post: SIGNOFF_DIR is not set")
vdd = os.environ.get("SIGNOFF_VDD")
if not vdd:
    sys.exit("osc_post: SIGNOFF_VDD is not set")

sys.exit(measure.main([str(Path(run_dir) / "osc.txt"), "--signal", "v(out)", "--enable", "v(en)",
                       "--supply", "none", "--vdd", vdd, "--harmonics", "10"]))
