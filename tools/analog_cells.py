# ==============================================================================
# analog_cells.py   generator of the bias schematic
# ==============================================================================
"""Writes xschem/bedsa_bias.sch and its symbol.

Run from the project root: python3 tools/analog_cells.py bias
The bias schematic is a generated file; change the sizes here, not in xschem.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schgen import Sheet  # noqa: E402

FOLDER = Path(__file__).parents[1] / "xschem"


def bias(rs_length="39u"):
    s = Sheet("bedsa_bias", "resistor-defined bias, start-up and V03 buffer",
              [("VDD", "iopin"), ("VSS", "iopin"), ("VBN", "opin"), ("VBP", "opin"), ("V03", "opin")])
    s.header = ["Beta multiplier: RS across the 4:1 NMOS pair sets 5 uA at tt",
                "VBN and VBP are the gates of the unit devices that carry it"]
    # beta multiplier
    s.pmos("MP1", "VBN", "VBP", "VDD", "VDD", "2u", "1u", 1, "unit PMOS, copies the branch current")
    s.pmos("MP2", "VBP", "VBP", "VDD", "VDD", "2u", "1u", 1, "unit PMOS diode, defines VBP")
    s.nmos("MN1", "VBN", "VBN", "VSS", "VSS", "1u", "1u", 1, "unit NMOS diode, defines VBN")
    s.nmos("MN2", "VBP", "VBN", "NS", "VSS", "4u", "1u", 4, "four units, K = 4 against MN1")
    s.res("RS", "NS", "VSS", "0.5u", rs_length, "sets 5 uA at tt through the 4:1 pair")
    s.cap("CBN", "VBN", "VSS", "20u", "20u", "600 fF holds VBN against gate kicks")
    s.cap("CBP", "VDD", "VBP", "20u", "20u", "600 fF to VDD, so VBP follows supply steps")
    # start-up
    s.pmos("MS3", "SX", "VSS", "VDD", "VDD", "0.5u", "20u", 1, "weak pull-up, well under 1 uA")
    s.nmos("MS2", "SX", "VBN", "VSS", "VSS", "2u", "1u", 2, "two units, clears SX once VBN is up")
    s.nmos("MS1", "VBP", "SX", "VSS", "VSS", "1u", "0.5u", 1, "pulls VBP down from the zero-current state")
    # V03 buffer
    s.pmos("MV1", "NR", "VBP", "VDD", "VDD", "2u", "1u", 1, "one unit, 5 uA into the replica")
    s.nmos("MFD", "NR", "NR", "NV", "VSS", "2u", "0.2u", 1, "replica of MF at 1/16 of its current")
    s.res("RV", "NV", "VSS", "0.5u", "110u", "57 kohm, 0.3 V at the 5.2 uA of MV1")
    s.nmos("MF", "VDD", "NR", "V03", "VSS", "32u", "0.2u", 16, "source follower, 1/gm near 600 ohm")
    s.nmos("MFS", "V03", "VBN", "VSS", "VSS", "16u", "1u", 16, "16 units, 80 uA follower current")
    s.cap("CV", "V03", "VSS", "31.6u", "31.6u", "1.5 pF: kick size against recovery time")
    s.cap("CNR", "NR", "VSS", "8u", "8u", "100 fF filters the follower gate")
    return s


if __name__ == "__main__":
    for name in sys.argv[1:]:
        globals()[name]().write(FOLDER)
