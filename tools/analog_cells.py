# ==============================================================================
# analog_cells.py   generator of the OTA and bias schematics
# ==============================================================================
"""Writes xschem/bedsa_ota.sch and xschem/bedsa_bias.sch with their symbols.

Run from the project root: python3 tools/analog_cells.py ota bias
The two schematics are generated files; change the sizes here, not in xschem.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schgen import Sheet  # noqa: E402

FOLDER = Path(__file__).parents[1] / "xschem"
TG_N = ("0.5u", "0.13u", 1)
TG_P = ("1u", "0.13u", 1)


def ota():
    s = Sheet("bedsa_ota", "two-stage Miller OTA with SC common-mode feedback",
              [("VDD", "iopin"), ("VSS", "iopin"), ("VIP", "ipin"), ("VIM", "ipin"), ("VOP", "opin"),
               ("VOM", "opin"), ("P1", "ipin"), ("P1B", "ipin"), ("VCM", "ipin"), ("VBN", "ipin"),
               ("VBP", "ipin")])
    s.header = ["PMOS input pair at a 0.3 V input common mode, NMOS second stage with a cascode",
                "CMFB: CMC steers part of a second tail into the first-stage outputs",
                "Cs sits across Ccm while P1 is high, when the MDAC holds the outputs at VCM"]
    # first stage
    s.pmos("MT", "TAIL", "VBP", "VDD", "VDD", "40u", "1u", 20, "20 VBP units, 100 uA tail")
    s.pmos("MIP", "D1P", "VIP", "TAIL", "TAIL", "24u", "0.25u", 6, "6 um2 for matching, near 25 fF of gate on the summing node")
    s.pmos("MIM", "D1M", "VIM", "TAIL", "TAIL", "24u", "0.25u", 6, "matched to MIP, bulk on TAIL for headroom")
    s.nmos("MLP", "D1P", "VBN", "VSS", "VSS", "12u", "1u", 12, "12 VBN units, 60 uA = half tail plus CMFB share")
    s.nmos("MLM", "D1M", "VBN", "VSS", "VSS", "12u", "1u", 12, "long L keeps first-stage gain and load offset low")
    # common-mode pair
    s.pmos("MTC", "TC", "VBP", "VDD", "VDD", "26u", "1u", 13, "13 VBP units, 65 uA: CM range near +-20% of the load")
    s.pmos("MCS", "VSS", "CMC", "TC", "TC", "8u", "0.25u", 2, "senses CMC, as wide as MRP and MRM together")
    s.pmos("MRP", "D1P", "VREF", "TC", "TC", "4u", "0.25u", 1, "reference quarter into D1P")
    s.pmos("MRM", "D1M", "VREF", "TC", "TC", "4u", "0.25u", 1, "reference quarter into D1M")
    s.pmos("MVR", "VREF", "VBP", "VDD", "VDD", "2u", "1u", 1, "one unit, 5 uA into RVR")
    s.res("RVR", "VREF", "VSS", "0.5u", "115u", "60 kohm: VREF near the 0.3 V input level")
    s.cap("CVR", "VREF", "VSS", "11.5u", "11.5u", "200 fF holds VREF against Cs charge")
    # second stage
    s.nmos("MDP", "C2P", "D1P", "VSS", "VSS", "30u", "0.2u", 6, "gm2 near 3 mS at 250 uA for the second pole")
    s.nmos("MDM", "C2M", "D1M", "VSS", "VSS", "30u", "0.2u", 6, "matched to MDP")
    s.nmos("MCP", "VOP", "VCAS", "C2P", "VSS", "30u", "0.2u", 6, "cascode lifts second-stage gain to PMOS ro")
    s.nmos("MCM", "VOM", "VCAS", "C2M", "VSS", "30u", "0.2u", 6, "matched to MCP")
    s.pmos("MOP", "VOP", "VBPL", "VDD", "VDD", "50u", "0.5u", 25, "5x MPL, 250 uA output current")
    s.pmos("MOM", "VOM", "VBPL", "VDD", "VDD", "50u", "0.5u", 25, "matched to MOP")
    # local output-stage bias
    s.nmos("MNL", "VBPL", "VBN", "VSS", "VSS", "10u", "1u", 10, "10 VBN units, 50 uA into MPL")
    s.pmos("MPL", "VBPL", "VBPL", "VDD", "VDD", "10u", "0.5u", 5, "local diode, keeps output kicks off VBP")
    s.cap("CPL", "VDD", "VBPL", "25.8u", "25.8u", "1 pF to VDD, 1.5 ns with the diode")
    s.res("RZP", "D1P", "ZP", "1u", "2.8u", "800 ohm moves the Miller zero into the left half plane")
    s.res("RZM", "D1M", "ZM", "1u", "2.8u", "matched to RZP")
    s.cap("CCP", "ZP", "VOP", "9.3u", "9.3u", "130 fF Miller cap sets GBW with gm1")
    s.cap("CCM", "ZM", "VOM", "9.3u", "9.3u", "matched to CCP")
    # cascode bias
    s.pmos("MVC", "VCAS", "VBP", "VDD", "VDD", "2u", "1u", 1, "one unit, 5 uA")
    s.res("RVC", "VCAS", "NB", "0.5u", "77u", "40 kohm: 0.2 V of drain room for MDP and MDM")
    s.nmos("MVD", "NB", "NB", "VSS", "VSS", "0.6u", "0.2u", 1, "1/50 of MCP at 1/50 of its current")
    # switched-capacitor common-mode feedback
    s.cap("CMP", "CMC", "VOP", "3.65u", "3.65u", "20 fF Ccm, large against the 8 fF of CMC")
    s.cap("CMM", "CMC", "VOM", "3.65u", "3.65u", "matched to CMP")
    s.cap("CSP", "SPB", "SPT", "5.16u", "5.16u", "40 fF Cs, twice Ccm: CM error falls 3x per cycle")
    s.cap("CSM", "SMB", "SMT", "5.16u", "5.16u", "matched to CSP")
    for tag, top, bottom, out in (("P", "SPT", "SPB", "VOP"), ("M", "SMT", "SMB", "VOM")):
        s.nmos(f"MN1{tag}", top, "P1", out, "VSS", *TG_N, "small switch, Cs needs only 4 ns")
        s.pmos(f"MP1{tag}", top, "P1B", out, "VDD", *TG_P, "twice the NMOS width")
        s.nmos(f"MN2{tag}", bottom, "P1", "CMC", "VSS", *TG_N, "small switch, little charge into CMC")
        s.pmos(f"MP2{tag}", bottom, "P1B", "CMC", "VDD", *TG_P, "twice the NMOS width")
        s.nmos(f"MN3{tag}", top, "P1B", "VCM", "VSS", *TG_N, "small switch")
        s.pmos(f"MP3{tag}", top, "P1", "VCM", "VDD", *TG_P, "twice the NMOS width")
        s.nmos(f"MN4{tag}", bottom, "P1B", "VREF", "VSS", *TG_N, "small switch")
        s.pmos(f"MP4{tag}", bottom, "P1", "VREF", "VDD", *TG_P, "twice the NMOS width")
    # first-stage short in P1
    s.nmos("MNS", "D1P", "P1", "D1M", "VSS", "4u", "0.13u", 2, "in P1 the second stage has no differential drive")
    s.pmos("MPS", "D1P", "P1B", "D1M", "VDD", "8u", "0.13u", 4, "so the MDAC switches can reset the outputs")
    # wire loads
    s.wire("CWOP", "VOP", "5f", "output wire")
    s.wire("CWOM", "VOM", "5f", "output wire")
    s.wire("CWDP", "D1P", "2f", "first-stage wire")
    s.wire("CWDM", "D1M", "2f", "first-stage wire")
    return s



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
