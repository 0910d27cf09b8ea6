"""Share of each device in the detector path's timing offset.

The offset bench draws the kit's mismatch on 16 fixed seeds, and its worst seed moves whenever a
device is added ahead of the draws. This script reads the same offset deck without mismatch and
moves one device at a time by its own one-sigma mismatch: a transistor's gate by the kit's
threshold coefficient over the square root of its gate area, and a resistor or MIM capacitor by
its own coefficient, through its length. One transient a device gives the change of the pump's net
charge per cycle, which the deck's own slope turns into an offset. The root sum of squares is the
offset's one-sigma value if the offset is linear in the mismatch, and the table names the devices
that set it.

The threshold scaling is the plain square root of the area: the kit's small extra terms for short
or narrow devices are left out, and so is the mismatch of mobility, which the kit does not draw.

    python3 bench/offset_shares.py RUN_FOLDER [--workers N] [--top N]

RUN_FOLDER is the corner folder of an offset bench run (`make offset`), holding offset_1.spice,
cells.spice and header.spice; the sign-off run's .spiceinit sits three folders above it.
"""

import argparse
import math
import os
import re
import subprocess
import sys

# kit parameter of each device's one-sigma mismatch, in models_global.spice
COEFFICIENTS = {
    "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "res_high_po": "sw_mm_sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sw_mm_cmim",
}

# blocks whose devices move, the tap buffers and the reference converter once an instance
PARTS = {"tap_buf": ("xb0", "xb4"), "c2c": ("xc2c_ref",), "spd": ("xspd",), "cp": ("xcp",)}


class ShareError(Exception):
    pass


def kit_coefficients(text):
    """One-sigma coefficient of each device type, from the kit's global parameters."""
    found = {}
    for device, name in COEFFICIENTS.items():
        match = re.search(r"^\+?\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.M)
        if not match:
            raise ShareError(f"the kit's global parameters do not set {name}")
        found[device] = float(match.group(1))
    return found


def subckts(text):
    """Each subcircuit's text by name."""
    return {match.group(1): match.group(0)
            for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.S | re.M)}


def size(line, key, default=None):
    match = re.search(r"\b%s=([-+0-9.eE]+)" % key, line)
    if match:
        return float(match.group(1))
    if default is None:
        raise ShareError(f"no {key} on '{line.strip()}'")
    return default


def devices(block, coefficients):
    """Devices of a subcircuit that draw mismatch: (line number, name, type, one-sigma value)."""
    found = []
    for number, line in enumerate(block.split("\n")):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        kinds = [word[len("sky130_fd_pr__"):] for word in words if word.startswith("sky130_fd_pr__")]
        if not kinds:
            continue
        kind = kinds[0]
        if kind not in coefficients:
            raise ShareError(f"no mismatch coefficient for {kind} on '{line.strip()}'")
        w, l = size(line, "w"), size(line, "l")
        mult = size(line, "mult", 1.0)
        found.append((number, words[0], kind, coefficients[kind] / math.sqrt(w * l * mult)))
    return found


def moved(block, number, kind, sigma):
    """The subcircuit with one device moved by its one-sigma mismatch."""
    lines = block.split("\n")
    words = lines[number].split()
    if "fet" in kind:
        # a gate source lowers an n device's threshold and raises a p device's
        gate = words[2]
        words[2] = f"{gate}_moved"
        lines[number] = " ".join(words) + f"\nvmoved {gate}_moved {gate} dc {sigma:.6g}"
    else:
        length = size(lines[number], "l")
        lines[number] = re.sub(r"\bl=[-+0-9.eE]+", f"l={length * (1 + sigma):.6g}", lines[number])
    return "\n".join(lines)


def split_instances(deck, cells, blocks):
    """Give every instance of a moved block a subcircuit of its own, so a device moves in one place."""
    extra = []
    for block, instances in PARTS.items():
        if block not in blocks:
            raise ShareError(f"the netlist has no subcircuit {block}")
        for instance in instances:
            pattern = re.compile(r"^(%s\s.*\s)%s[ \t]*$" % (re.escape(instance), re.escape(block)), re.M)
            if not pattern.search(deck):
                raise ShareError(f"the deck has no instance {instance} of {block}")
            copy = f"{block}_{instance}"
            deck = pattern.sub(lambda match: match.group(1) + copy, deck)
            extra.append(re.sub(r"^\.subckt\s+%s\b" % re.escape(block), f".subckt {copy}",
                                blocks[block], count=1, flags=re.M))
    return deck, cells + "\n" + "\n".join(extra) + "\n"


CONTROL = """.control
set num_threads=1
let shift = {shift}
alterparam shift = $&shift
reset
tran $&tstep $&tstop
meas tran charge integ i(vctl_source) from=$&tstart to=$&tstop
let charge_fc = charge/cycles*1e15
echo "share_charge $&charge_fc"
.endc
.end
"""


# The decks go through the project's runner, lib/sim.tcl, so each log is checked as every
# bench's is, and a deck starts only while a core is spare.
RUNNER = """source [file join [lindex $argv 0] lib sim.tcl]
set jobs {}
foreach name [lrange $argv 2 end] {
    set in [open [file join $::env(SIGNOFF_DIR) $name.spice]]
    lappend jobs [dict create name $name deck [read $in]]
    close $in
}
set logs [sim::run_many $jobs [lindex $argv 1]]
foreach name [lrange $argv 2 end] {
    if {![regexp -line {^share_charge\\s+(\\S+)\\s*$} [dict get $logs $name] -> charge]} {
        error "offset_shares: $name printed no charge"
    }
    puts "$name $charge"
}
"""


def run_all(names, folder, workers, spiceinit):
    """Charge per cycle of each deck in the folder, by name."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = dict(os.environ, SIGNOFF_DIR=folder, SPICE_USERINIT_DIR=spiceinit)
    done = subprocess.run(["tclsh", "/dev/stdin", root, str(max(1, workers)), *names], input=RUNNER,
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        lines = [line for line in done.stderr.splitlines() if line.strip() and not line.startswith("sim: running")]
        raise ShareError(f"the runner failed: {lines[0] if lines else f'exit status {done.returncode}'}")
    charges = {}
    for line in done.stdout.splitlines():
        name, value = line.split()
        charges[name] = float(value)
    missing = [name for name in names if name not in charges]
    if missing:
        raise ShareError(f"the runner gave no charge for {', '.join(missing)}")
    return charges


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SIM_WORKERS", "6")))
    parser.add_argument("--top", type=int, default=20)
    parser.add_argument("--step-ps", type=float, default=10.0)
    arguments = parser.parse_args()

    folder = os.path.abspath(arguments.folder)
    paths = {name: os.path.join(folder, name) for name in ("offset_1.spice", "cells.spice", "header.spice")}
    for path in paths.values():
        if not os.path.isfile(path):
            raise ShareError(f"{path} is missing; run the offset bench first (make offset)")
    spiceinit = os.path.normpath(os.path.join(folder, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(spiceinit, ".spiceinit")):
        raise ShareError(f"no .spiceinit in {spiceinit}, where the sign-off run puts it")
    header = open(paths["header.spice"], encoding="utf-8").read()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header, re.M):
        raise ShareError(f"{paths['header.spice']} does not switch mismatch off")
    include = re.search(r"^\.include\s+(\S+continuous/models_global\.spice)\s*$", header, re.M)
    if not include:
        raise ShareError("the corner's header includes no models_global.spice")
    coefficients = kit_coefficients(open(include.group(1), encoding="utf-8").read())

    deck = open(paths["offset_1.spice"], encoding="utf-8").read()
    deck = deck.split(".control")[0]
    seeded = re.search(r"^\.include\s+(\S+offset_header_1\.spice)\s*$", deck, re.M)
    if not seeded:
        raise ShareError("offset_1.spice does not include its seed's header")
    deck = deck.replace(seeded.group(1), paths["header.spice"])
    cells = open(paths["cells.spice"], encoding="utf-8").read()
    deck, cells = split_instances(deck, cells, subckts(cells))
    blocks = subckts(cells)

    out = os.path.join(folder, "shares")
    os.makedirs(out, exist_ok=True)
    jobs = {}

    def write(name, text, shift):
        cell_path = os.path.join(out, f"{name}.cells.spice")
        with open(cell_path, "w", encoding="utf-8") as handle:
            handle.write(text)
        deck_path = os.path.join(out, f"{name}.spice")
        with open(deck_path, "w", encoding="utf-8") as handle:
            handle.write(deck.replace(paths["cells.spice"], cell_path) + CONTROL.format(shift=shift))
        jobs[name] = deck_path

    step = arguments.step_ps * 1e-12
    write("nominal", cells, "0")
    write("early", cells, f"{-step:g}")
    write("late", cells, f"{step:g}")
    sigmas = {}
    for block in sorted(blocks):
        if not any(block == f"{part}_{instance}" for part, instances in PARTS.items() for instance in instances):
            continue
        for number, device, kind, sigma in devices(blocks[block], coefficients):
            name = f"{block}.{device}"
            sigmas[name] = (kind, sigma)
            write(name, cells.replace(blocks[block], moved(blocks[block], number, kind, sigma)), "0")

    charges = run_all(list(jobs), out, arguments.workers, spiceinit)

    slope = (charges["late"] - charges["early"]) / (2 * arguments.step_ps)
    if not slope > 0:
        raise ShareError(f"the pump's charge does not rise with a later tap 4 ({slope:.4g} fC/ps)")
    shares = {name: -(charges[name] - charges["nominal"]) / slope for name in sigmas}
    parts = {}
    for name, share in shares.items():
        part = name.split(".")[0]
        parts[part] = parts.get(part, 0.0) + share * share
    print(f"shares: {len(shares)} devices moved one at a time by one sigma, {folder}", file=sys.stderr)
    for part, total in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"shares: {part:<12} {math.sqrt(total):6.2f} ps", file=sys.stderr)
    for name, share in sorted(shares.items(), key=lambda item: -abs(item[1]))[:arguments.top]:
        kind, sigma = sigmas[name]
        unit = "mV" if "fet" in kind else "%"
        value = sigma * 1e3 if "fet" in kind else sigma * 100
        print(f"shares: {name:<28} {share:+7.2f} ps  {kind} at {value:.3g} {unit}", file=sys.stderr)
    print(f"offset_slope_fc_per_ps = {slope:.4f}")
    print(f"offset_nominal_ps = {-charges['nominal'] / slope:.2f}")
    print(f"offset_rss_ps = {math.sqrt(sum(share * share for share in shares.values())):.2f}")


if __name__ == "__main__":
    try:
        main()
    except ShareError as problem:
        print(f"offset_shares: {problem}", file=sys.stderr)
        sys.exit(1)
