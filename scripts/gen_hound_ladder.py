"""Writes ip/hound_ladder.spice and ip/hound_pair.spice (python3 scripts/gen_hound_ladder.py).

The ladder is one flat leaf cell, so its three pairs are typed out in it; hound_pair carries the same
devices for the pair bench.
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
PAIR_FINGER_W = 3.75
PAIR_L = 4
LOAD_FINGER_W = 2
LOAD_L = 4
TAIL_W = 4
TAIL_L = 4


def pair_lines(prefix, out, fb, tail, da, tailg):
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
    lines.append(mos(f"{prefix}t", tail, tailg, "vss", "vss", "nfet_01v8", TAIL_W, TAIL_L))
    return lines


PAIR_HEAD = """* hound_pair: subthreshold differential-pair pseudo-resistor, as typed into hound_ladder
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

* The output is tied to the inverting gate (fb) at the level above, so the node sees R = 2nU_T/I_tail to
* vref. Bodies sit on the common source (isolated p-well).
.subckt hound_pair vdd vss vref out fb tailg
* pair, two fingers a side
* each side is the reference's 10/4 unit at its current density: 7.5/4 at 0.75 x I_PTAT
"""

PAIR_TAIL = """* wire loads
Cwda da vss 5f
Cwtail tail vss 5f
.ends hound_pair
"""


def write_pair():
    lines = pair_lines("M", "out", "fb", "tail", "da", "tailg")
    body = lines[:4] + ["* mirror load, two fingers a side", "* W/L 4/4 keeps the mirror pole near 1 MHz at 11 nA"] + \
        lines[4:8] + ["* tail, 1:1 with the ladder's tail diode"] + lines[8:]
    (ROOT / "ip" / "hound_pair.spice").write_text(PAIR_HEAD + "\n".join(body) + "\n" + PAIR_TAIL)


LADDER_HEAD = """* hound_ladder: CR phase-shift ladder on subthreshold differential-pair resistors, with the trimmed bias mirror
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

.subckt hound_ladder vdd vss drive node3 vref vbn run trim0 trim1 trim2 trim3
"""

MASTER_NOTE = """
* master mirror from vbn: 32 + code units, each the same W=1 L=4 device as the 8 units of hound_ref's vbn
* diode, so the master carries (32 + code)/8 x I_PTAT. Every ratio in the trim is a count of identical
* units: the kit's threshold moves with W (a 5.5/4 PMOS pair gave 1.17, not 1.375), and a ratio set by
* a threshold difference would drift as 1/T.
"""


def chain_lines():
    unit = dict(model="nfet_01v8", width=1, length=4)
    lines = [MASTER_NOTE.strip("\n"), "* fixed group, 32 units"]
    lines += [mos(f"Mf{index}", "master", "vbn", "vss", "vss", **unit) for index in range(1, 33)]
    for bit in range(4):
        count = 1 << bit
        lines.append(f"* bit {bit}, {count} unit{'s' if count > 1 else ''}")
        lines += [mos(f"Mb{bit}_{index}", f"m{bit}", "vbn", "vss", "vss", **unit) for index in range(1, count + 1)]
    lines.append("* trim switches, in the drains so that every unit keeps its source on vss")
    lines += [mos(f"Ms{bit}", "master", f"trim{bit}", f"m{bit}", "vss", "nfet_01v8", 0.42, 0.15) for bit in range(4)]
    lines += ["", "* turn-around to the tail diode, 10 : 3 identical PMOS units, W=2 L=4",
              "* The master's 5 x I_PTAT at code 8 becomes 1.5 x I_PTAT in the tail diode."]
    lines += [mos(f"Mdp{index}", "master", "master", "vdd", "vdd", "pfet_01v8", 2, 4) for index in range(1, 11)]
    lines += [mos(f"Mcp{index}", "tailg", "master", "vdd", "vdd", "pfet_01v8", 2, 4) for index in range(1, 4)]
    lines.append(mos("Mdn", "tailg", "tailg", "vss", "vss", "nfet_01v8", TAIL_W, TAIL_L))
    lines.append("* power-down: the PMOS diode line is held at vdd")
    lines.append(mos("Moff", "master", "run", "vdd", "vdd", "pfet_01v8", 0.42, 0.15))
    return lines


LADDER_TAIL = """.ends hound_ladder
"""


def write_ladder():
    lines = chain_lines()
    lines += ["", "* ladder: drive -C- n1 -C- n2 -C- node3, a pair to vref on each node",
              "* 2 pF each. Bottom plates (c1) face the driving side, so node3 carries none.",
              "XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5",
              "XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5",
              "XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5"]
    for index, node in enumerate(("n1", "n2", "node3"), start=1):
        lines += ["", f"* pair on {node}, two fingers a side, 7.5/4 at 0.75 x I_PTAT"]
        lines += pair_lines(f"P{index}", node, node, f"tail{index}", f"da{index}", "tailg")
    (ROOT / "ip" / "hound_ladder.spice").write_text(LADDER_HEAD + "\n".join(lines) + "\n" + LADDER_TAIL)


if __name__ == "__main__":
    write_pair()
    write_ladder()
