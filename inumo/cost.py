"""Cost of the whole-modulator transient: a short DC run at tt on one thread, with ngspice's
statistics and the MOS count of the top cell. DRAWN names the blocks that take their extracted
netlist (signoff extract, after make layout) in place of the schematic."""
import fcntl
import os
import shutil
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from inumo import dc_bench, start
from sizing import spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sampler1", "dac", "ota1", "ota2", "sampler2", "quantizer", "clockgen"]
CYCLES = 10
DCIN = 0.5
STATISTICS = {
    "attempted_points": "Transient timepoints",
    "accepted_points": "Accepted timepoints",
    "rejected_points": "Rejected timepoints",
    "newton_iterations": "Transient iterations",
}


def subcircuits():
    """Devices and instances of every subcircuit in circuits/, by name."""
    found, current = {}, None
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                cell = [w for w in words[1:] if "=" not in w][-1]
                current.append(cell)
    return found


def mos_count(cell, cells):
    count = 0
    for child in cells.get(cell, []):
        if child.startswith("sg13_lv_"):
            count += 1
        else:
            count += mos_count(child, cells)
    return count


def netlists(folder, drawn):
    """The cells' files for the deck, with each drawn block's extracted netlist copied into the
    run's folder under a lock, since two cost runs side by side extract into the same place."""
    extracted = ROOT / "build" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    paths = []
    with open(extracted / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if drawn:
            subprocess.run(["signoff", "extract", "signoff/inumo.toml", *drawn], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
        for cell in CELLS:
            if cell in drawn:
                paths.append(folder / f"{cell}.extracted.spice")
                shutil.copyfile(extracted / f"{cell}.spice", paths[-1])
            else:
                paths.append(ROOT / "circuits" / f"{cell}.sp")
    return paths


def main():
    drawn = os.environ.get("DRAWN", "").split()
    unknown = [cell for cell in drawn if cell not in CELLS]
    if unknown:
        sys.exit(f"cost: no cell {' '.join(unknown)}")
    folder = ROOT / "build" / "cost" / ("-".join(drawn) if drawn else "schematic")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header("tt") + ".option abstol=1e-10 method=gear seed=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in netlists(folder, drawn)))
    spiceinit = spice.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")

    reltol = os.environ.get("RELTOL", "1e-4")
    text = dc_bench.deck(header, netlist, DCIN, start.start_code(DCIN), reltol, cycles=CYCLES)
    text = text.replace("\nquit\n", "\nrusage all\nquit\n", 1)
    (folder / "dc.sp").write_text(text)
    dc_bench.build_logic(folder)

    for old in ("dc_part.txt", "dc_state.raw"):
        (folder / old).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "dc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = (folder / "dc.log").read_text(errors="replace")
    if done.returncode != 0:
        sys.exit(f"cost: ngspice failed (exit {done.returncode}), see {folder / 'dc.log'}")
    if (folder / "dc_state.raw").exists():
        sys.exit("cost: the run stopped on a solver failure before its end")

    print(f"drawn = {' '.join(drawn) or 'none'}")
    print(f"mos = {mos_count('inumo', subcircuits())}")
    print(f"cycles = {CYCLES}")
    print(f"reltol = {reltol}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    for name, label in STATISTICS.items():
        match = re.search(rf"^{label}\s*=\s*(\d+)", output, flags=re.M)
        if not match:
            sys.exit(f"cost: no '{label}' in the ngspice statistics")
        print(f"{name} = {match.group(1)}")

    # accepted points in each of the last five cycles, from the time column of the written waves
    time = dc_bench.read_waves(folder / "dc_part.txt")["time"]
    cycle = np.floor((time - dc_bench.START) / dc_bench.PERIOD).astype(int)
    last = dc_bench.RESET_CYCLES + CYCLES - 1
    counts = [int(np.count_nonzero(cycle == k)) for k in range(last - 4, last + 1)]
    print(f"steady_cycle_points = {int(np.median(counts))}")


if __name__ == "__main__":
    main()
