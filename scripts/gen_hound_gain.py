"""Writes ip/hound_gain.spice: Rin of two half units of res_high_po, Rf of RF_UNITS units in series (python3 scripts/gen_hound_gain.py)."""

from pathlib import Path

RF_UNITS = 56
CF_SIDE = 9.74

HEAD = f"""* hound_gain: input and feedback resistors of the inverting stage, and the start hold
* Typed out by scripts/gen_hound_gain.py; edit the script, not this file.

.subckt hound_gain vdd vss vf inn out release rmid

* release inverter
XMin releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* start hold
* about 1 kohm when on, against the 0.1 uA that Rf brings from inn, so out stays within 0.1 mV of vss
XMhold out releaseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Rin, two halves of the 200 kohm unit
* rmid is brought out for the amplitude loop's shunt, where the signal is a few mV.
XRin1 vf rmid vss sky130_fd_pr__res_high_po_0p35 l=100
XRin2 rmid inn vss sky130_fd_pr__res_high_po_0p35 l=100

* Rf, {RF_UNITS} units in series
* Rf is built from Rin's unit so the gain is a ratio. Splitting it also spreads its capacitance
* to substrate along its length, which sets the stage's phase.
"""

CF = f"""
* lead across Rf
* Rf's own capacitance delays its current by about R*C/6, which left under 10 deg of phase
* margin at the loop's crossover. Cf cancels most of it and scales with Rf. Bottom plate on out.
XCf inn out sky130_fd_pr__cap_mim_m3_1 w={CF_SIDE} l={CF_SIDE}

* poly sidewall to substrate
* The kit's model of res_high_po has the area term only. The edges add 55 aF/um each (the
* extraction rules' poly perimeter value), 22 fF per unit, put half at each end. They follow the
* kit's corner factor for poly over field oxide.
Csvf vf vss {{5.5f*sw_fox_poly_cap}}
Csrmid rmid vss {{11f*sw_fox_poly_cap}}
Csinn inn vss {{16.5f*sw_fox_poly_cap}}
"""


def main():
    nodes = ["inn"] + [f"f{index}" for index in range(1, RF_UNITS)] + ["out"]
    lines = [HEAD]
    for index in range(RF_UNITS):
        lines.append(f"XRf{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po_0p35 l=200\n")
    lines.append(CF)
    for node in nodes[1:-1]:
        lines.append(f"Cs{node} {node} vss {{22f*sw_fox_poly_cap}}\n")
    lines.append("Csout out vss {11f*sw_fox_poly_cap}\n")
    lines.append("\n* wire loads\n* a jumper between units is under 1 fF and is left in the sidewall figures\n"
                 "Cwreleaseb releaseb vss 1f\n* Cf's bottom plate\nCwcfplate out vss 4f\n.ends hound_gain\n")
    (Path(__file__).resolve().parent.parent / "ip" / "hound_gain.spice").write_text("".join(lines))


if __name__ == "__main__":
    main()
