"""Short tests of bench/offset_shares.py on small inputs of tests/cases/offset_shares."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import offset_shares as shares  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset_shares")
passed, failed = 0, 0


def check(what, condition):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"offset_shares_test: FAILED {what}")


def read(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


coefficients = shares.kit_coefficients(read("globals.spice"))
check("the n threshold coefficient is read", coefficients["nfet_01v8"] == 4.0e-3)
check("the MIM coefficient is read", coefficients["cap_mim_m3_1"] == 4.0e-3)
try:
    shares.kit_coefficients("+ sw_mm_cmim = 1e-3\n")
    check("a missing coefficient is an error", False)
except shares.ShareError:
    check("a missing coefficient is an error", True)

blocks = shares.subckts(read("cells.spice"))
check("both blocks are found", sorted(blocks) == ["cp", "tap_buf"])
found = shares.devices(blocks["tap_buf"], coefficients)
check("three devices draw mismatch in tap_buf", [device for _, device, _, _ in found] == ["xinp", "xtail", "xrp"])
check("a threshold sigma is the coefficient over the root of the area", math.isclose(found[0][3], 4.0e-3 / 2))
check("the multiplier counts in the area", math.isclose(found[1][3], 4.0e-3 / math.sqrt(4)))
check("a resistor's sigma is relative", math.isclose(found[2][3], 2.0e-2 / 4))
found_cp = shares.devices(blocks["cp"], coefficients)
check("a wire capacitor draws no mismatch", [device for _, device, _, _ in found_cp] == ["xdiodex", "xhold"])

number, _, kind, sigma = found[0]
text = shares.moved(blocks["tap_buf"], number, kind, sigma)
check("a moved transistor's gate goes through a source of its sigma",
      "xinp outn inp_moved tail vss" in text and "vmoved inp_moved inp dc 0.002" in text)
number, _, kind, sigma = found[2]
text = shares.moved(blocks["tap_buf"], number, kind, sigma)
check("a moved resistor is longer by its sigma", "w=2 l=8.04" in text)

deck = "xb0 a b c d vbn vdd 0 tap_buf\nxb4 e f g h vbn vdd 0 tap_buf\nxc2c_ref c d r vbn vdd 0 c2c\n" \
       "xspd a b c d r h1 h2 h3 h4 vbn vdd 0 spd\nxcp h1 h2 vdd 0 cp\n"
cells = read("cells.spice") + ".subckt c2c inp inn out vbn vdd vss\n.ends c2c\n" \
        ".subckt spd a b c d clk h1 h2 h3 h4 vbn vdd vss\n.ends spd\n"
new_deck, new_cells = shares.split_instances(deck, cells, shares.subckts(cells))
check("each instance gets a block of its own",
      "tap_buf_xb0\n" in new_deck and "tap_buf_xb4\n" in new_deck and "cp_xcp\n" in new_deck)
check("the copies are defined", ".subckt tap_buf_xb4 " in new_cells and ".subckt cp_xcp " in new_cells)
try:
    shares.split_instances(deck.replace("xb4", "xb5"), cells, shares.subckts(cells))
    check("a missing instance is an error", False)
except shares.ShareError:
    check("a missing instance is an error", True)

print(f"offset_shares_test: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
