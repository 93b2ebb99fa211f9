"""Writes ip/hound_quad.spice (python3 scripts/gen_hound_quad.py)."""

from pathlib import Path

from netlist_units import SIDEWALL_F_PER_UM, fmt, junction

ROOT = Path(__file__).resolve().parent.parent

# resistor chains of res_high_po_0p35: segments and the length of each, um
RFQ = (24, 249.73)
RAQ = (10, 233.63)
RBQ = (3, 245.45)
RFD = (24, 249.73)
RAD = (4, 216.54)
RQD = (29, 240.63)
# MIM squares, side in um
CQC_SIDE = 7
CQF_SIDE = 10.09
CDC_SIDE = 15.45
CQD_SIDE = 10.32
# output sinks in units of 1/1 at I_PTAT each; the output PMOS keeps the mirror load's current density
Q_SINK = 14
D_SINK = 10


def output_stage(name, units):
    return {f"{name}6": f"w={fmt(units / 2)} l=2 {junction(units / 2)}",
            f"{name}7": f"w={fmt(units)} l=1 {junction(units)}",
            "units": units}


def describe(resistor):
    count, length = resistor
    return f"{count} segment{'s' if count > 1 else ''} of {fmt(length)} um"


def chain(name, start, end, count, length, prefix, sidewall):
    """Series segments from start to end; half of each segment's sidewall goes to each of its ends."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    lines = []
    for index in range(count):
        lines.append(f"XR{name}{index + 1} {nodes[index]} {nodes[index + 1]} vss "
                     f"sky130_fd_pr__res_high_po_0p35 l={fmt(length)}\n")
        for node in nodes[index:index + 2]:
            sidewall[node] = sidewall.get(node, 0.0) + SIDEWALL_F_PER_UM * length / 2
    return "".join(lines)


def render():
    sidewall = {}
    text = HEAD + BODY.format(cqc=fmt(CQC_SIDE), cqf=fmt(CQF_SIDE), **output_stage("q", Q_SINK))
    text += f"* Rfq, {describe(RFQ)}, about 6 Mohm\n"
    text += RF_NOTE
    text += chain("fq", "qn", "q", *RFQ, "fq", sidewall)
    text += f"* n1 weight, {describe(RAQ)}\n"
    text += chain("aq", "f1", "qn", *RAQ, "aq", sidewall)
    text += f"* n2 weight, {describe(RBQ)}\n"
    text += chain("bq", "f2", "qn", *RBQ, "bq", sidewall)
    text += SUMMER_D.format(cdc=fmt(CDC_SIDE), **output_stage("d", D_SINK))
    text += f"* Rfd, {describe(RFD)}, as Rfq\n"
    text += chain("fd", "dn", "d", *RFD, "fd", sidewall)
    text += f"* n1 weight, {describe(RAD)}\n"
    text += chain("ad", "f1", "dn", *RAD, "ad", sidewall)
    text += f"* q weight, {describe(RQD)}\n"
    text += chain("qd", "q", "dn", *RQD, "qd", sidewall)
    text += CQD.format(cqd=fmt(CQD_SIDE))
    text += "\n* poly sidewall\n* 55 aF/um an edge, half of each segment's at each end, as in hound_gain\n"
    for node, farads in sidewall.items():
        text += f"Cs{node} {node} vss {{{farads * 1e15:.2f}f*sw_fox_poly_cap}}\n"
    return text + WIRES


RF_NOTE = """* Rfq and Rfd are 1.5 times what twice the gain alone needs, and the weights are scaled alike. The
* resistors then draw less of the outputs' current, so that at 600 mV on drive d and q clip at the rails
* instead of slewing down on their sinks.
"""

HEAD = """* hound_quad: followers on n1 and n2, and the d and q summers for the amplitude detector
* Typed out by scripts/gen_hound_quad.py; edit the script, not this file.

.subckt hound_quad vdd vss ibias run n1 n2 vref d q
"""

BODY = """
* bias for the followers' native legs
XMpn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 x I_PTAT into the PMOS diode
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode of the three PMOS sources below, the same device
XMpo pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low turns the sources off; L=0.5 for leakage

* followers on n1 and n2
* Each native runs at a fixed 44 nA while an lvt PMOS shunt carries the summers' load current, so the
* output resistance is a few kohm, where a plain follower at 0.2 uA would have 130 kohm. A native's gate
* adds about 3 fF to its ladder node.
XMc1 x1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 44 nA source, off in power-down: the native's header
XMn1 x1 n1 f1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ native follower, longest bin
XMs1 f1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shunt, about 150 nA; lvt for headroom at slow
XMk1 f1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ sink, 8 x I_PTAT

XMc2 x2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 44 nA source, off in power-down: the native's header
XMn2 x2 n2 f2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ native follower, longest bin
XMs2 f2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shunt, about 150 nA; lvt for headroom at slow
XMk2 f2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ sink, 8 x I_PTAT

* replica of the followers on vref, the summers' reference
XMcr xr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as Mc1
XMnr xr vref fr vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as Mn1, at the same current, so fr sits with f1 and f2
XMsr fr xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as Ms1
XMkr fr ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x I_PTAT; fr drives one gate only

* summer q: q = -2.57 f1 - 8.14 f2 about fr, about 103 degrees behind drive
* The weights are not the ladder's own (k_q = 4.0 at the loop's zero-phase point) because they also
* absorb both summers' lags; d takes part of its n1 term from q. The pair sits about 13 degrees off the
* axes of drive, which the detector does not see.
XMqt qt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMq1 qm qn qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMq2 qo fr qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMq3 qm qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load, lvt as the output device
XMq4 qo qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMq6 q qo vdd vdd sky130_fd_pr__pfet_01v8_lvt {q6} $ output, at the mirror load's current density
* The sink sets how fast q can fall. At 600 mV on drive q swings about 0.86 V into Rfq, Rqd and the
* detector's 2 pF. 12 units let it fall 0.82 V at tt, and 14 take it down to 60 mV, as far from vss as
* the PMOS takes it from vdd.
XMq7 q ibias vss vss sky130_fd_pr__nfet_01v8 {q7} $ output sink, {units} x I_PTAT
XMqoff qo run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
XCqc qo q sky130_fd_pr__cap_mim_m3_1 w={cqc} l={cqc} $ Miller, 0.1 pF; q's summer lags about 8.5 degrees in all at 13.75 kHz
* Cqf across Rfq lags q by about 6 degrees. It follows the poly and MIM corners as hound_gain's Cf
* does, so q's lag tracks where the loop sits on the ladder from slow to fast.
XCqf qn q sky130_fd_pr__cap_mim_m3_1 w={cqf} l={cqf} $ 0.21 pF
"""

SUMMER_D = """
* summer d: d = 8.78 f2 - 6.92 f1 - 0.859 q about fr
* f2 drives the + input directly, so no divider carries signal current into the reference, and the
* n1 term is taken partly from q. Both outputs are inverted. q still lies 90 degrees ahead of d.
XMdt dt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMd1 dm dn dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMd2 do f2 dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMd3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd4 do dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd6 d do vdd vdd sky130_fd_pr__pfet_01v8_lvt {d6} $ output, at the mirror load's current density
XMd7 d ibias vss vss sky130_fd_pr__nfet_01v8 {d7} $ output sink, {units} x I_PTAT, so that d falls as far as it rises at 600 mV on drive
XMdoff do run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
* Cdc is five times q's Miller capacitor on purpose. d's stage then lags more than q's, in proportion to
* frequency as the inverting stage's own lag grows, which keeps q - d within a degree from code 0 to 15.
XCdc do d sky130_fd_pr__cap_mim_m3_1 w={cdc} l={cdc} $ Miller, 0.49 pF
"""

CQD = """* Cqd across Rqd leads the q term in d by an angle that follows the poly and MIM corners. There the loop's
* zero-phase point moves along the ladder at almost the same frequency, which the summers' lags cannot
* follow, and |q|/|d| spread by 0.6 dB from slow to fast without it.
XCqd q dn sky130_fd_pr__cap_mim_m3_1 w={cqd} l={cqd} $ 0.22 pF
"""

WIRES = """
* wire loads
Cwf1 f1 vss 10f
Cwf2 f2 vss 10f
Cwfr fr vss 5f
Cwx1 x1 vss 2f
Cwx2 x2 vss 2f
Cwxr xr vss 2f
Cwqn qn vss 3f
Cwdn dn vss 3f
Cwqo qo vss 3f
Cwdo do vss 3f
Cwd d vss 10f
Cwq q vss 10f
Cwpbias pbias vss 5f
.ends hound_quad
"""


def main():
    (ROOT / "ip" / "hound_quad.spice").write_text(render())


if __name__ == "__main__":
    main()
