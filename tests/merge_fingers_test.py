"""Short tests of layout/merge_fingers.py on tests/cases/merge_fingers."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as merging  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
passed, failed = 0, 0


def check(what, condition):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"merge_fingers_test: FAILED {what}")


def fails(text):
    try:
        merging.merge(text)
    except merging.NetlistError:
        return True
    return False


with open(os.path.join(CASES, "fingers.spice"), encoding="utf-8") as handle:
    text = handle.read()
merged = merging.merge(text)
lines = {line.split()[0]: line.split() for line in merged.splitlines() if line.startswith("X")}
params = {name: dict(word.split("=") for word in words if "=" in word) for name, words in lines.items()}

# fingers in both orientations
check("two fingers with drain and source swapped merge into one", "X1" not in lines and params["X0"]["m"] == "2")
check("the merged finger keeps its nets in order", lines["X0"][1:5] == ["a", "g", "b", "vss"])
check("the swapped finger's drain area joins the other's source side",
      abs(float(params["X0"]["ad"]) - (0.5 + 0.4) / 2) < 1e-9 and abs(float(params["X0"]["as"]) - (1 + 0.2) / 2) < 1e-9)
check("perimeters follow their areas",
      abs(float(params["X0"]["pd"]) - (3 + 2) / 2) < 1e-9 and abs(float(params["X0"]["ps"]) - (6 + 1) / 2) < 1e-9)
check("the mismatch multiplier equals the count", params["X0"]["mult"] == "2")

# what stays apart
check("a finger of another width stays apart", params["X2"]["m"] == "1" and params["X2"]["w"] == "4")
check("the pfets merge on their own", params["X3"]["m"] == "2" and "X5" not in lines)
check("a capacitor and a wire capacitor pass through", "X4" in lines and "Cw0 a b 1e-15" in merged)
check("the subcircuit still ends", merged.strip().endswith(".ends cell"))

# garbled input
check("a MOS with three nets fails", fails(".subckt c a b\nX0 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"))
check("a MOS without a length fails", fails(".subckt c a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1\n.ends\n"))
check("an unreadable size fails", fails(".subckt c a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=one l=1\n.ends\n"))
check("a MOS that already has m fails", fails(".subckt c a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n"))
check("a subcircuit without .ends fails", fails(".subckt c a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"))

print(f"merge_fingers_test: {passed} passed, {failed} failed")
sys.exit(1 if failed or not passed else 0)
