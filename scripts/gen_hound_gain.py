"""Writes ip/hound_gain.spice: Rin of two half units of res_high_po, Rf of RF_UNITS units in series, the
gain-control shunt of SH_N native devices in series (python3 scripts/gen_hound_gain.py)."""

from pathlib import Path

from netlist_units import SIDEWALL_F_PER_UM, femto, fmt, junction

# Rf's unit and Rin's two halves are one length of res_high_po_0p35 (UNIT_L um, about 224 kohm at 200 um).
UNIT_L = 200
RF_UNITS = 59
CF_SIDE = 10.0
# the shunt: SH_N devices of SH_W/SH_L in series, gates on vctl, body on SH_BODY
SH_DEV = "nfet_03v3_nvt"
SH_BODY = "vss"
SH_W = 0.46
SH_L = 0.9
SH_N = 4


def shunt():
    nodes = ["rmid"] + [f"sh{index}" for index in range(1, SH_N)] + ["vr"]
    return "".join(f"XMsh{index + 1} {nodes[index]} vctl {nodes[index + 1]} {SH_BODY} sky130_fd_pr__{SH_DEV} "
                   f"w={fmt(SH_W)} l={fmt(SH_L)} {junction(SH_W)}\n" for index in range(SH_N))


def main():
    half = UNIT_L / 2
    unit_sw = SIDEWALL_F_PER_UM * UNIT_L
    head = f"""* hound_gain: input and feedback resistors of the inverting stage, the gain-control shunt and the start hold
* Typed out by scripts/gen_hound_gain.py; edit the script, not this file.
* Ports: vf (main follower), vr (replica follower, the op-amp's + input), inn (op-amp's - input), out (drive),
* release, vctl (gain control: at vss the shunt is off and the stage has full gain; raising vctl cuts the gain).
* rmid, Rin's midpoint, is internal.

.subckt hound_gain vdd vss vf vr inn out release vctl

* release inverter
XMin releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* start hold
* about 1 kohm when on, against the 0.1 uA that Rf brings from inn, so out stays within 0.1 mV of vss
XMhold out releaseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Rin, two halves of the {fmt(UNIT_L)} um unit (about {fmt(round(UNIT_L * 1.1124 + 1.18))} kohm)
* Rin stays one unit. The main follower at 1 uA adds U_T/I, about 25 kohm, in series, 11 % of Rin against
* 4 % at 3 uA, and {RF_UNITS} units of Rf instead of 56 make up the loop gain that this takes. Raising Rin and
* Rf three times, as planned (R26), makes Rf a distributed RC line of about 14 rad at the loop's 13 kHz: its
* transfer falls to 0.55 at -101 deg, no lead across it repairs that, and on loop the stage lagged 52 to 84 deg.
* rmid, where the signal is a few mV, takes the shunt.
XRin1 vf rmid vss sky130_fd_pr__res_high_po_0p35 l={fmt(half)}
XRin2 rmid inn vss sky130_fd_pr__res_high_po_0p35 l={fmt(half)}

* gain-control shunt from rmid to vr
* vr is the op-amp's + input and inn its - input, so rmid sits within millivolts of vr and the shunt carries
* no DC current to speak of; its own swing is a few mV, so it is linear in the signal. With conductance G the
* stage's gain is about 1/(1 + G Rin/4) of full; the loop's gain falls somewhat further, because the shunt
* also raises the op-amp's noise gain and so the stage's lag, which moves the zero-phase point down by up to
* 10 % at the bottom of the range.
* {SH_N} native {SH_DEV} of {fmt(SH_W)}/{fmt(SH_L)} in series, one {fmt(SH_W)}/{fmt(SH_N * SH_L)} device (the kit
* bins it only to L = 0.9), body on vss. Its threshold with the body 0.8 to 1 V below vr puts the onset near
* vctl = 1.0 V at slow, 1.1 V at tt, 1.2 V at fast, so that up to vdd - 0.1 V the device has 0.4 to 0.6 V
* of overdrive and the span is mostly triode in strong inversion, where G is near linear in vctl: in
* gain_law the loop's -d ln G / d vctl stays within 0.94 to 2.8 per V from a 5 % cut to G = 0.6 over
* corners and codes, and G reaches 0.6 at vctl 1.45, 1.48, 1.53 V at slow, tt, fast. The width sets the
* bottom at slow (0.55 at 1.52 V); an lvt shunt, whose onset sits 0.2 to 0.3 V higher, had too little
* overdrive left at 1.62 V, so weak inversion took much of the span and its spread was 3.6 to 4.2.
{shunt()}
* Rf, {RF_UNITS} units in series
* Rf is built from Rin's unit so the gain is a ratio. Splitting it also spreads its capacitance
* to substrate along its length, which sets the stage's phase.
"""

    cf = f"""
* lead across Rf
* Rf's own capacitance delays its current by about R*C/6, which left under 10 deg of phase
* margin at the loop's crossover. Cf cancels most of it and scales with Rf. Bottom plate on out.
XCf inn out sky130_fd_pr__cap_mim_m3_1 w={fmt(CF_SIDE)} l={fmt(CF_SIDE)}

* poly sidewall to substrate
* The kit's model of res_high_po has the area term only. The edges add 55 aF/um each (the
* extraction rules' poly perimeter value), {femto(unit_sw)} per unit, put half at each end. They follow the
* kit's corner factor for poly over field oxide.
Csvf vf vss {{{femto(unit_sw / 4)}*sw_fox_poly_cap}}
Csrmid rmid vss {{{femto(unit_sw / 2)}*sw_fox_poly_cap}}
Csinn inn vss {{{femto(unit_sw * 3 / 4)}*sw_fox_poly_cap}}
"""

    nodes = ["inn"] + [f"f{index}" for index in range(1, RF_UNITS)] + ["out"]
    lines = [head]
    for index in range(RF_UNITS):
        lines.append(f"XRf{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po_0p35 l={fmt(UNIT_L)}\n")
    lines.append(cf)
    for node in nodes[1:-1]:
        lines.append(f"Cs{node} {node} vss {{{femto(unit_sw)}*sw_fox_poly_cap}}\n")
    lines.append(f"Csout out vss {{{femto(unit_sw / 2)}*sw_fox_poly_cap}}\n")
    lines.append("\n* wire loads\n* a jumper between units is under 1 fF and is left in the sidewall figures\n"
                 "Cwreleaseb releaseb vss 1f\n* Cf's bottom plate\nCwcfplate out vss 4f\n"
                 "* rmid's run to the shunt\nCwrmid rmid vss 5f\n"
                 "Cwvctl vctl vss 5f\n.ends hound_gain\n")
    (Path(__file__).resolve().parent.parent / "ip" / "hound_gain.spice").write_text("".join(lines))


if __name__ == "__main__":
    main()
