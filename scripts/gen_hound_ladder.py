"""Writes ip/hound_ladder.spice, ip/hound_pair.spice and benches/ladder_diode.inc (python3 scripts/gen_hound_ladder.py).

The ladder is one flat leaf cell, so its three pairs are typed out in it; hound_pair carries the same
devices for the pair bench, and ladder_diode.inc the ladder's vbn diode.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def mos(name, drain, gate, source, body, model, width, length):
    """One MOS instance with junction areas for a single-finger device of 0.29 um end diffusion."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width} l={length} "
            f"as={area} ad={area} ps={perimeter} pd={perimeter}")


# pair side: the reference's unit device at its current density
PAIR_FINGER_W = 4.165
PAIR_L = 4
LOAD_FINGER_W = 2
LOAD_L = 4
# bias chain: one NMOS unit everywhere, so every ratio is a count of units
UNIT_W = 2
UNIT_L = 8
DIODE_UNITS = 24
FIXED_UNITS = 32
CODE8_UNITS = FIXED_UNITS + 8
# cascodes at the same current per width in the diode and the tails (24 : 40 units, 30 : 50 um)
DIODE_CASCODE_W = 30
TAIL_CASCODE_W = 50
CASCODE_L = 1


def pair_lines(prefix, out, fb, tail, da):
    """Devices of one pseudo-resistor; in the ladder out and fb are the same node."""
    lines = []
    for finger in (1, 2):
        lines.append(mos(f"{prefix}a{finger}", da, "vref", tail, tail, "nfet_01v8", PAIR_FINGER_W, PAIR_L))
    for finger in (1, 2):
        lines.append(mos(f"{prefix}b{finger}", out, fb, tail, tail, "nfet_01v8", PAIR_FINGER_W, PAIR_L))
    for finger in (1, 2):
        lines.append(mos(f"{prefix}la{finger}", da, da, "vdd", "vdd", "pfet_01v8", LOAD_FINGER_W, LOAD_L))
    for finger in (1, 2):
        lines.append(mos(f"{prefix}lb{finger}", out, da, "vdd", "vdd", "pfet_01v8", LOAD_FINGER_W, LOAD_L))
    return lines


def unit(name, drain):
    return mos(name, drain, "vbn", "vss", "vss", "nfet_01v8", UNIT_W, UNIT_L)


def tail_lines(prefix, tail, switched):
    """Cascoded tail from vbn: 32 fixed units and the trim groups, or the 40 units of code 8 unswitched."""
    low = f"{prefix}low" if switched else "low"
    lines = [mos(f"{prefix}c", tail, "vbn", low, "vss", "nfet_01v8_lvt", TAIL_CASCODE_W, CASCODE_L)]
    if not switched:
        return lines + [unit(f"{prefix}u{index}", low) for index in range(1, CODE8_UNITS + 1)]
    lines += [unit(f"{prefix}u{index}", low) for index in range(1, FIXED_UNITS + 1)]
    for bit in range(4):
        group = f"{prefix}g{bit}"
        lines += [unit(f"{prefix}g{bit}_{index}", group) for index in range(1, (1 << bit) + 1)]
        lines.append(mos(f"{prefix}s{bit}", low, f"trim{bit}", group, "vss", "nfet_01v8", 0.42, 0.15))
    return lines


PAIR_HEAD = """* hound_pair: subthreshold differential-pair pseudo-resistor, as typed into hound_ladder
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

* The output is tied to the inverting gate (fb) at the level above, so the node sees R = 2nU_T/I_tail to
* vref. Bodies sit on the common source (isolated p-well).
.subckt hound_pair vdd vss vref out fb vbn
* pair, two fingers a side
* each side is the reference's 10/4 unit at its current density: 8.33/4 at 0.833 x I_PTAT
"""

PAIR_TAIL = """* wire loads
Cwda da vss 5f
Cwtail tail vss 5f
.ends hound_pair
"""


def write_pair():
    lines = pair_lines("M", "out", "fb", "tail", "da")
    body = lines[:4] + ["* mirror load, two fingers a side", "* W/L 4/4 a side keeps the mirror pole well above the pair loop's crossover near 70 kHz"] + \
        lines[4:] + ["* tail as the ladder's at code 8, unswitched"] + tail_lines("Mt", "tail", switched=False)
    (ROOT / "ip" / "hound_pair.spice").write_text(PAIR_HEAD + "\n".join(body) + "\n" + PAIR_TAIL)


LADDER_HEAD = """* hound_ladder: CR phase-shift ladder on subthreshold differential-pair resistors, with the trimmed bias mirror
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

.subckt hound_ladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3
"""

CHAIN_NOTE = """
* bias diode from vbn: the reference's vbn leg drives 24 units, so a tail of 32 + code units carries
* (32 + code)/24 x I_PTAT (1.67 at code 8). Every ratio in the trim is a count of identical units: the kit's
* threshold moves with W (a 5.5/4 PMOS pair gave 1.17, not 1.375), and a ratio set by a threshold difference
* would drift as 1/T.
* Each stack has one nfet_01v8_lvt cascode with its gate on vbn. The cascode's lower threshold leaves the
* units about 0.1 V of drain, the same in the diode and the tails, and the tails' drains no longer follow vref.
* Power-down needs nothing here: the reference holds vbn at vss while run is low.
"""


def diode_lines():
    return [mos("Dc", "vbn", "vbn", "dio", "vss", "nfet_01v8_lvt", DIODE_CASCODE_W, CASCODE_L)] + \
        [unit(f"D{index}", "dio") for index in range(1, DIODE_UNITS + 1)]


def chain_lines():
    return [CHAIN_NOTE.strip("\n"), "* diode, 24 units under its cascode"] + diode_lines()


DIODE_HEAD = """* The ladder's vbn diode, 24 units under their cascode, as typed into hound_ladder, for benches that
* bias a pair without the ladder. Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.
"""


def write_diode():
    (ROOT / "benches" / "ladder_diode.inc").write_text(DIODE_HEAD + "\n".join(diode_lines()) + "\n")


LADDER_TAIL = """.ends hound_ladder
"""


def write_ladder():
    lines = chain_lines()
    lines += ["", "* ladder: drive -C- n1 -C- n2 -C- node3, a pair to vref on each node",
              "* 31 um squares, about 1.95 pF each: the side centres code 8 between slow and fast process at 27 C and",
              "* 1.8 V. Bottom plates (c1) face the driving side, so node3 carries none.",
              "XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
              "XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
              "XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31 l=31"]
    for index, node in enumerate(("n1", "n2", "node3"), start=1):
        lines += ["", f"* pair on {node}, two fingers a side, 8.33/4 at 0.833 x I_PTAT"]
        lines += pair_lines(f"P{index}", node, node, f"tail{index}", f"da{index}")
        lines += [f"* tail {index}: cascode, 32 fixed units, trim groups of 1, 2, 4 and 8 units",
                  "* The switches sit in the group drains, so every unit keeps its source on vss."]
        lines += tail_lines(f"P{index}", f"tail{index}", switched=True)
    (ROOT / "ip" / "hound_ladder.spice").write_text(LADDER_HEAD + "\n".join(lines) + "\n" + LADDER_TAIL)


if __name__ == "__main__":
    write_pair()
    write_ladder()
    write_diode()
