"""Block simulations that give the real-number model its figures, through the corner header and
the leaf-cell netlist of one signoff run."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP_CELL = ROOT / "circuits" / "inumo.sp"

PERIOD = 781.25e-9
START = 1e-6
P2_DELAY = 40e-9          # p2 rises this long after the clock falls, as in benches/blocks_settle.sp
END_GUARD = 5e-9
THRESHOLDS = (-0.45, -0.15, 0.15, 0.45)
TRIP_WINDOW = 0.135
TRIP_STROBES = 6
LEVELS = ("quick", "full")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BlockError(RuntimeError):
    pass


def run_deck(name, folder, header, netlist, body, expected):
    """Runs one deck with the header and netlist ahead of its body; returns its figures, and
    raises on an ngspice error, an unparsed figure or a missing one."""
    folder = Path(folder)
    lines = body.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, flags=re.I)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{name}: ngspice failed (exit {done.returncode}): " + " | ".join(errors)[-1500:])

    figures = {}
    for line in output.splitlines():
        if " = " not in line or line.startswith(("*", "Warning", "Note")):
            continue
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name}: unparsed figure {line.strip()!r}") from None
        if not math.isfinite(value) or match.group(1) in figures:
            raise BlockError(f"{name}: figure {line.strip()!r} is not finite or printed twice")
        figures[match.group(1)] = value
    missing = [key for key in expected if key not in figures]
    if missing:
        raise BlockError(f"{name}: no figure for {', '.join(missing)}")
    return figures


def top_cell_lines(prefixes):
    """Instance lines of the top cell whose names start with one of the prefixes, on top-level
    net names (lower case, VSS as ground)."""
    found = []
    for line in TOP_CELL.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith(prefixes):
            continue
        nets = ["0" if word == "VSS" else word.lower() for word in words[1:]]
        found.append(" ".join([words[0]] + nets))
    if not found:
        raise BlockError(f"{TOP_CELL}: no instance of {prefixes}")
    return found


def capacitors(folder, header, netlist):
    """Every Cu1 element, Cs2 and the top cell's Cf1 and Cf2 units, in farads."""
    body = (BENCHES / "blocks_caps.sp").read_text()
    units = top_cell_lines(("XCf1", "XCf2"))
    instances, prints = [], []
    for line in units:
        words = line.split()
        name = words[0].lower()
        instances += [f"{words[0]} d_{name} s_{name} " + " ".join(words[3:]),
                      f"Vd_{name} d_{name} 0 dc 0 ac 1",
                      f"Vs_{name} s_{name} 0 0"]
        prints += [f"let cap = mag(i(vs_{name}))/omega*1e15", f'echo "{name} = $&cap"']
    body = body.replace("\n.control", "\n* top-cell capacitors\n" + "\n".join(instances) + "\n\n.control", 1)
    body = body.replace("TOPCELL_CAPACITORS", "\n".join(prints))
    elements = [f"cu1_b{side}{k}" for side in "pn" for k in range(4)]
    unit_names = [line.split()[0].lower() for line in units]
    # ngspice prints the foreach variable's value after cu1_
    expected = elements + ["cs2_p_ff", "cs2_n_ff"] + unit_names
    raw = run_deck("blocks_caps", folder, header, netlist, body, expected)
    caps = {}
    for side in "pn":
        for k in range(4):
            caps[f"cu1_{side}{k}"] = raw[f"cu1_b{side}{k}"] * 1e-15
        caps[f"cs2_{side}"] = raw[f"cs2_{side}_ff"] * 1e-15
        caps[f"cf1_{side}"] = sum(raw[name] for name in unit_names if name.startswith(f"xcf1{side}")) * 1e-15
        caps[f"cf2_{side}"] = sum(raw[name] for name in unit_names if name.startswith(f"xcf2{side}")) * 1e-15
    for name, value in caps.items():
        if not 10e-15 < value < 20e-12:
            raise BlockError(f"capacitor {name} = {value:.4g} F is outside any plausible value")
    return caps


def gains(folder, header, netlist):
    figures = run_deck("blocks_gain", folder, header, netlist, (BENCHES / "blocks_gain.sp").read_text(),
                       ["ota1_gain", "ota2_gain"])
    for name, value in figures.items():
        if value < 10:
            raise BlockError(f"{name} = {value:.4g}: the ota is not biased")
    return figures


def noise(folder, header, netlist):
    figures = run_deck("blocks_noise", folder, header, netlist, (BENCHES / "blocks_noise.sp").read_text(),
                       ["ota1_noise_v2"])
    if not 0 < figures["ota1_noise_v2"] < 1e-6:
        raise BlockError(f"ota1_noise_v2 = {figures['ota1_noise_v2']:.4g} V^2")
    return figures


def trip_points(folder, header, netlist):
    """Trip point errors of the four comparators in volts of U, each from a short bisection."""
    names = [f"trip{k}_mv" for k in range(1, 5)]
    figures = run_deck("blocks_trip", folder, header, netlist, (BENCHES / "blocks_trip.sp").read_text(), names)
    resolution = 2 * TRIP_WINDOW / 2 ** TRIP_STROBES
    trips = {}
    for name in names:
        value = figures[name] * 1e-3
        if abs(value) > TRIP_WINDOW - resolution:
            raise BlockError(f"{name}: the trip point is at the edge of the +-{TRIP_WINDOW} V window")
        trips[name.replace("_mv", "")] = value
    return trips


def read_waves(path):
    rows, names = [], None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            names = words
            continue
        if names is None or len(words) != len(names):
            raise BlockError(f"{path}: unreadable line {line[:60]!r}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if names is None or data.ndim != 2 or len(data) < 100:
        raise BlockError(f"{path}: unreadable waveforms")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return {name: data[keep, i] for i, name in enumerate(names)}


def step(time, wave, cycle):
    """Start value, end value, time constant and largest slope of one phase-2 step."""
    begin = START + cycle * PERIOD + PERIOD / 2 + P2_DELAY
    end = START + (cycle + 1) * PERIOD - END_GUARD
    grid = np.arange(begin, end, 0.25e-9)
    values = np.interp(grid, time, wave)
    before = float(np.interp(begin - 2e-9, time, wave))
    after = float(values[-1])
    size = after - before
    ratio = (values - before) / size

    def first(level):
        above = np.nonzero(ratio >= level)[0]
        if len(above) == 0:
            raise BlockError(f"cycle {cycle}: the step never reaches {level:.0%}")
        return grid[above[0]]

    tau = (first(0.9) - first(0.5)) / math.log(5)
    inside = (grid >= first(0.1)) & (grid <= first(0.9))
    slope = np.abs(np.diff(values[::4])) / 1e-9
    slope_inside = slope[inside[::4][:-1]]
    return before, after, tau, float(np.max(slope_inside)) if len(slope_inside) else 0.0


def settling(folder, header, netlist, caps):
    """Closed-loop bandwidth and slew rate of both integrators in their own feedback, from the
    steps of benches/blocks_settle.sp: the time constant of the small steps, the largest slope
    of the large ones."""
    body = (BENCHES / "blocks_settle.sp").read_text()
    copies = top_cell_lines(("XCf1", "XCf2", "XMr1", "XMr2", "XMs1", "XMs2"))
    body = body.replace("\n.tran", "\n* top-cell capacitors and reset switches\n" + "\n".join(copies) + "\n\n.tran", 1)
    run_deck("blocks_settle", folder, header, netlist, body, [])
    waves = read_waves(Path(folder) / "settle.txt")
    time = waves["time"]
    x1 = waves["v(x1p)"] - waves["v(x1n)"]
    x2 = waves["v(x2p)"] - waves["v(x2n)"]
    if time[-1] < START + 8 * PERIOD - 1e-9:
        raise BlockError(f"blocks_settle stopped at {time[-1] * 1e6:.3f} us")

    # expected steps from the difference equations on the measured capacitors: the input and
    # element bits of each phase 2, as benches/blocks_settle.sp applies them
    weights = [(caps[f"cu1_p{k}"] / caps["cf1_p"] + caps[f"cu1_n{k}"] / caps["cf1_n"]) / 2 for k in range(4)]
    gain2 = (caps["cs2_p"] / caps["cf2_p"] + caps["cs2_n"] / caps["cf2_n"]) / 2
    bits = {4: (1, 1, 0, 0), 5: (1, 0, 0, 0), 6: (1, 1, 1, 1), 7: (1, 1, 0, 0)}
    held = {4: 0.03, 5: 0.0, 6: 0.0, 7: 0.0}
    ideal1, ideal2, level = {}, {}, 0.0
    for cycle in sorted(bits):
        ideal2[cycle] = gain2 * level
        ideal1[cycle] = sum(w * (held[cycle] - (0.6 if bit else -0.6)) for w, bit in zip(weights, bits[cycle]))
        level += ideal1[cycle]
    plan = {"ota1": (x1, {cycle: ideal1[cycle] for cycle in (4, 5, 6)}, 4, (5, 6)),
            "ota2": (x2, {cycle: ideal2[cycle] for cycle in (5, 6, 7)}, 5, (6, 7))}
    figures = {}
    for name, (wave, expected, small, large) in plan.items():
        steps = {cycle: step(time, wave, cycle) for cycle in expected}
        sign = math.copysign(1.0, (steps[large[0]][1] - steps[large[0]][0]) * expected[large[0]])
        # a Cu1 element off its value on one side only moves the small steps by several mV
        # beyond this differential estimate, so the floor is 10 mV of steps up to 0.6 V
        for cycle, ideal in expected.items():
            size = sign * (steps[cycle][1] - steps[cycle][0])
            if abs(size - ideal) > max(0.2 * abs(ideal), 0.01):
                raise BlockError(f"{name}: step of cycle {cycle} is {size:.4f} V, expected {ideal:.4f} V")
        if abs(expected[small]) < 0.005:
            raise BlockError(f"{name}: the small step of {expected[small]:.4f} V is too small to time")
        tau = steps[small][2]
        if not 0 < tau < 100e-9:
            raise BlockError(f"{name}: time constant {tau * 1e9:.3g} ns")
        figures[f"{name}_bandwidth_hz"] = 1 / (2 * math.pi * tau)
        figures[f"{name}_slew_v_per_s"] = max(steps[cycle][3] for cycle in large)
        figures[f"{name}_settle_error"] = abs(steps[small][1] - steps[small][0]) / abs(expected[small]) - 1
    return figures


def simulate(level, folder, header, netlist):
    """Every figure that the model takes, from one corner and sample: `quick` without the noise
    run, `full` with it."""
    if level not in LEVELS:
        raise BlockError(f"level {level!r}, expected one of {LEVELS}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    figures.update(capacitors(folder, header, netlist))
    figures.update(gains(folder, header, netlist))
    figures.update(settling(folder, header, netlist, figures))
    figures.update(trip_points(folder, header, netlist))
    if level == "full":
        figures.update(noise(folder, header, netlist))
    return figures
