"""DC transfer bench of the whole modulator: one corner, one input, one run of ngspice.

Signoff runs this once per corner, sample and dcin, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_DCIN set. It prints name = number lines.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from inumo import dcmean, decisions, rawfile, stream
from inumo.start import LEVELS, start_code

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 781.25e-9
START = 1e-6
RESET_CYCLES = 5
CYCLES = 96
FIRST, LAST = 17, 96
FULL_SCALE = 0.6
VCMI = 0.35
SETTLE_BAND = 0.003
FINAL_CYCLES = 16
CODE_DELAY = 200e-9      # code sampled this long after the strobe, in phase 2
HOLD_GUARD = 5e-9        # integrator states sampled this long before phase 2 ends
MAX_STOPS = 12
READ_DELAYS = (100e-9, 300e-9)   # latched bits read after p2d has risen and late in phase 2
DECISION_SIGN = 1            # a bit is one where its summing node SP is above SN
STEP_WINDOW = 30e-9          # from each falling CLK edge, past the end of the strobe
STEP_BOUND = 1e-9
LOGIC_SOURCES = ("rtl/dwa.sv", "benches/dwa_cosim.sv")


def release_time():
    """RST falls in the middle of phase 1 in the last reset cycle, as .param release in benches/dc.sp."""
    return START + (RESET_CYCLES - 1) * PERIOD + PERIOD / 4


def stop_time(cycles=CYCLES):
    """End of the transient, as .param stop in benches/dc.sp."""
    return START + (RESET_CYCLES + cycles - 1) * PERIOD + PERIOD / 2 + 360e-9


class BenchError(RuntimeError):
    pass


def step_bound(t0, length):
    """A source on a node of its own with a corner every STEP_BOUND within STEP_WINDOW of each
    falling CLK edge, in the time of a run that starts at t0 and lasts `length`."""
    corners = []
    fall = START + PERIOD / 2
    while fall - t0 < length:
        for k in range(round(STEP_WINDOW / STEP_BOUND) + 1):
            when = fall + k * STEP_BOUND - t0
            if 0 < when < length:
                corners.append(f"{when:.9e} 0")
        fall += PERIOD
    rows = [" ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    return "\n".join(["Vstep_bound step_bound 0 pwl(0 0"] + [f"+ {row}" for row in rows] + ["+ )"])


def deck(header, netlist, dcin, preset, reltol="1e-4", t0=0.0, state=None, cycles=CYCLES, pointer=0):
    """benches/dc.sp with its includes and parameters; from t0 > 0 on, a run that starts from the
    node voltages in `state`, with every source at its value from that time on."""
    body = (ROOT / "benches" / "dc.sp").read_text().splitlines()
    lines = [body[0],
             f".include {header}",
             f".include {netlist}",
             # reltol 3e-4 accepted a step that swapped two regenerated comparator outputs, so the
             # decisions are judged at every strobe and the run keeps 1e-4 (design notes)
             f".option reltol={reltol}",
             # truncation error overestimated by 20 instead of 7: 1.29x fewer CPU seconds, with every
             # decision judged against its summing nodes; on its own it corrupted decisions at ff,
             # 1.32 V, 0 C with slow passives, where trtol 7 is clean (design notes, Crossing corners)
             ".option trtol=20",
             # at trtol 20 the steps grew to 4 or 5 ns while the latches held their decisions, and
             # the next step, tried across the end of the strobe and cut back, overturned some of
             # them with pc still high; corners every 1 ns from each falling CLK edge to past the
             # strobe's end keep the steps there short (design notes, Latches overturned before the
             # end of the strobe)
             step_bound(t0, stop_time(cycles) - t0),
             f".include {ROOT / 'circuits' / 'inumo.sp'}",
             f".param dcin={dcin} cycles={cycles}",
             ".param " + " ".join(f"preset{k}={bit}" for k, bit in enumerate(preset))]
    text = "\n".join(lines + body[1:]) + "\n"
    text = text.replace("END_TIME", f"{stop_time(cycles) - t0 - 1e-9:.9e}")
    text = text.replace("POINTER", str(pointer))
    if flat_quantizer(netlist):
        text = flatten_probes(text)
    if t0 > 0:
        text = from_state(text, t0, state)
    return text


def flat_quantizer(netlist):
    """True where the netlist holds the extracted quantizer, whose inner nets are flat (xs0_sp)."""
    text = Path(netlist).read_text(errors="replace")
    for included in re.findall(r"^\.include\s+(\S+)", text, flags=re.M | re.I):
        path = Path(included.strip("'\""))
        if not path.is_absolute():
            path = Path(netlist).parent / path
        if path.exists() and path.stat().st_size < 50_000_000:
            text += path.read_text(errors="replace")
    flat = re.search(r"\bxs0_xsr_q\b", text) is not None
    nested = re.search(r"^\s*\.subckt\s+slice\b", text, flags=re.M | re.I) is not None
    if flat == nested:
        raise BenchError(f"{netlist}: the quantizer is neither the schematic nor an extracted netlist")
    return flat


def flatten_probes(text):
    """Probes and presets on the quantizer's inner nets, named as in its extracted netlist."""
    text = re.sub(r"xquantizer\.xs(\d)\.xsr\.(qb?)\b", r"xquantizer.xs\1_xsr_\2", text)
    return re.sub(r"xquantizer\.xs(\d)\.(s[pn])\b", r"xquantizer.xs\1_\2", text)


def replace_once(text, pattern, new):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"benches/dc.sp: {len(found)} matches of {pattern!r}, expected one")
    return re.sub(pattern, new, text, flags=re.M)


def from_state(text, t0, state):
    """The deck of a run that starts at t0, after the ramps, the presets and RST: each ramped
    source at its final value, the clock shifted, and every node voltage held at its value at t0
    while the operating point is found (.ic)."""
    release = release_time()
    if t0 < release + PERIOD:
        raise BenchError(f"a run cannot start at {t0 * 1e6:.3f} us, before reset has ended")
    for name in ("Vsupply", "Vvcm", "Vvcmi", "Vvrefp", "Vvrefn", "Vinp", "Vinn"):
        text = replace_once(text, rf"^({name} \S+ \S+) pwl\(0 0 \{{ramp\}} \{{(\w+)\}}\)$", r"\1 dc {\2}")
    text = replace_once(text, r"^(Vrst \S+ \S+) pwl\(.*\)$", r"\1 dc 0")
    text = text.replace("*min(time/{ramp}, 1)*", "*")
    text = re.sub(r"^Bpreset\w+ .*$", "", text, flags=re.M)
    # the run starts in phase 1, so the clock is high there; it falls next where it would have
    delay = (START + PERIOD / 2 - t0) % PERIOD
    text = replace_once(text, r"^(Vclk \S+ \S+) pulse\(0 \{vdd\} \{start\} ", rf"\1 pulse({{vdd}} 0 {delay:.9e} ")
    text = replace_once(text, r"^\.param t0=0$", f".param t0={t0:.9e}")
    held = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()))
    return text.replace("\n.control", "\n" + held + "\n\n.control", 1)


def restart_time(t_stop, t0):
    """A quiet point before a solver stop: 300 ns into a phase 1 (the clock high), where the
    integrators hold their settled outputs, the comparators are cleared and the DAC plates are
    off the references, at least 50 ns before the stop. None if there is none after reset and
    after t0."""
    release = release_time()
    k = math.floor((t_stop - 50e-9 - START - 300e-9) / PERIOD)
    when = START + k * PERIOD + 300e-9
    if when < release + PERIOD or when <= t0:
        return None
    return when


def build_logic(folder):
    """The dwa logic compiled for d_cosim into the run's own folder."""
    sources = [str(ROOT / name) for name in LOGIC_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "dwa.vvp")] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "dwa.vvp").exists():
        raise BenchError(f"iverilog failed on the dwa logic:\n{done.stdout}{done.stderr}")


def rising_edges(waves, name, vdd):
    """Times at which a logic node first reads high, after RST falls."""
    high = waves[name] > vdd / 2
    rises = waves["time"][1:][high[1:] & ~high[:-1]]
    return rises[rises > release_time()]


def pointer_at(waves, when, vdd):
    """The dwa pointer at time `when`: the ones of T at each rising CLK after reset, modulo four.
    The first rise after RST falls takes the preset code, since no strobe has happened."""
    rises = rising_edges(waves, "v(clk)", vdd)
    rises = rises[rises < when]
    ones = sum(int(np.sum(at(waves, f"v(d{k})", rises - 1e-9) > vdd / 2)) for k in range(4))
    return ones % 4


def read_waves(path):
    """Waveforms of one run, as written by wrdata with the vector names on the first line."""
    names, rows = None, []
    last = -1.0
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "time":
                if names is not None and words != names:
                    raise BenchError(f"{path}: parts with other vectors")
                names = words
                continue
            if names is None or len(words) != len(names):
                raise BenchError(f"{path}: unreadable line {line[:60]!r}")
            row = [float(w) for w in words]
            if row[0] > last:
                rows.append(row)
                last = row[0]
    data = np.array(rows)
    if names is None or data.ndim != 2 or len(data) < 100:
        raise BenchError(f"{path}: unreadable waveforms")
    names = [re.sub(r"xquantizer\.xs(\d)_(s[pn])\)", r"xquantizer.xs\1.\2)", name) for name in names]
    return {name: data[:, i] for i, name in enumerate(names)}


def at(waves, name, times):
    return np.interp(times, waves["time"], waves[name])


def phase_final(values, cycles=FINAL_CYCLES):
    """Final value of each sample of a series taken at both phase ends: the mean over the last
    `cycles` cycles of the samples at the same phase end."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * cycles:
        raise BenchError(f"{len(values)} phase ends, fewer than {2 * cycles}")
    final = np.empty_like(values)
    for phase in (0, 1):
        same = np.arange(len(values)) % 2 == (len(values) - 1 - phase) % 2
        final[same] = np.mean(values[same][-cycles:])
    return final


def phase_movement(values, cycles=FINAL_CYCLES):
    """Widest peak-to-peak of a series taken at both phase ends, over the last `cycles` cycles of
    each phase end: what a steady state still moves with the code pattern."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * cycles:
        raise BenchError(f"{len(values)} phase ends, fewer than {2 * cycles}")
    recent = values[-2 * cycles:]
    return float(max(np.ptp(recent[0::2]), np.ptp(recent[1::2])))


def measure(waves, vdd, dcin):
    time = waves["time"]
    falls = START + (np.arange(RESET_CYCLES + CYCLES) + 0.5) * PERIOD
    release = release_time()
    if time[-1] < falls[-1] + CODE_DELAY:
        raise BenchError(f"run stopped at {time[-1] * 1e6:.2f} us")

    # codes after each strobe since reset
    strobes = falls[RESET_CYCLES:]
    bits = np.stack([at(waves, f"v(d{k})", strobes + CODE_DELAY) > vdd / 2 for k in range(4)], axis=1)
    codes = [int(row.sum()) for row in bits]
    bubbles = sum(1 for row in bits if list(row) != sorted(row, reverse=True))

    # integrator states at the end of each phase 2 after reset
    ends = START + np.arange(RESET_CYCLES, RESET_CYCLES + CYCLES) * PERIOD - HOLD_GUARD
    x1 = at(waves, "v(xdut.x1p)", ends) - at(waves, "v(xdut.x1n)", ends)
    x2 = at(waves, "v(xdut.x2p)", ends) - at(waves, "v(xdut.x2n)", ends)

    # supply power over the window of codes FIRST..LAST
    window = (time >= START + (RESET_CYCLES + FIRST - 2) * PERIOD) & (time <= START + (RESET_CYCLES + LAST - 2) * PERIOD)
    span = time[window][-1] - time[window][0]
    power = -vdd * np.trapezoid(waves["i(vsupply)"][window], time[window]) / span

    # start-up: output common modes at every phase end from the first clock edge, each against
    # the final value of its own phase, the mean over the last FINAL_CYCLES cycles; the steady
    # state is periodic, and the two phase ends differ by several millivolts at ff_cold
    edges = START + np.arange(0, 2 * (RESET_CYCLES + CYCLES) - 1) * PERIOD / 2 - HOLD_GUARD + PERIOD / 2
    vcm = at(waves, "v(vcm)", edges)
    cm1 = (at(waves, "v(xdut.x1p)", edges) + at(waves, "v(xdut.x1n)", edges)) / 2 - vcm
    cm2 = (at(waves, "v(xdut.x2p)", edges) + at(waves, "v(xdut.x2n)", edges)) / 2 - vcm
    final1 = float(np.mean(cm1[-2 * FINAL_CYCLES:]))
    final2 = float(np.mean(cm2[-2 * FINAL_CYCLES:]))
    outside = np.nonzero((np.abs(cm1 - phase_final(cm1)) > SETTLE_BAND)
                         | (np.abs(cm2 - phase_final(cm2)) > SETTLE_BAND))[0]
    startup = 0.0 if len(outside) == 0 else (outside[-1] + 1) / 2

    # a steady movement wider than the band would read as a start-up that never ends
    movement = max(phase_movement(cm1), phase_movement(cm2))

    # decisions against the summing-node signs at each strobe after reset
    differentials = [DECISION_SIGN * (waves[f"v(xdut.xquantizer.xs{k}.sp)"] - waves[f"v(xdut.xquantizer.xs{k}.sn)"])
                     for k in range(4)]
    outputs = [waves[f"v(d{k})"] for k in range(4)]
    strobes_seen, wrong = decisions.judge(time, waves["v(xdut.pc)"], differentials, outputs, vdd / 2,
                                          READ_DELAYS, after=release)
    if len(strobes_seen) != CYCLES:
        raise BenchError(f"{len(strobes_seen)} strobes after reset, expected {CYCLES}")

    # element bits at each p2d after reset: as many ones as the code, and settled before p2d
    rises = rising_edges(waves, "v(xdut.p2d)", vdd)
    elements = np.stack([waves[f"v(e{k})"] > vdd / 2 for k in range(4)], axis=1)
    changes = time[1:][np.any(elements[1:] != elements[:-1], axis=1)]
    count_errors, margins = 0, []
    for rise in rises:
        code = sum(int(at(waves, f"v(d{k})", rise + 5e-9) > vdd / 2) for k in range(4))
        ones = sum(int(at(waves, f"v(e{k})", rise + 5e-9) > vdd / 2) for k in range(4))
        count_errors += int(code != ones)
        before_rise = changes[(changes < rise) & (changes > rise - PERIOD / 2)]
        margins.append(rise - before_rise[-1] if len(before_rise) else PERIOD / 2)
    if len(rises) < CYCLES:
        raise BenchError(f"{len(rises)} p2d edges after reset, expected at least {CYCLES}")

    # element bits against the top plates as phase 2 ends: the pointer moves E at rising CLK,
    # which must come after p2r has opened the Cu1 top plates (half supply)
    after_top = []
    for rise in rising_edges(waves, "v(clk)", vdd):
        moved = changes[(changes > rise) & (changes < rise + PERIOD / 4)]
        if len(moved):
            low = time[(time > rise) & (waves["v(xdut.p2r)"] < vdd / 2)]
            if not len(low):
                raise BenchError(f"p2r does not fall after the clock edge at {rise * 1e6:.3f} us")
            after_top.append(moved[0] - low[0])

    # operating point at the end of reset
    before = release - HOLD_GUARD
    def common(p, n):
        return (at(waves, p, before) + at(waves, n, before)) / 2
    reset_errors = [common("v(xdut.x1p)", "v(xdut.x1n)") - at(waves, "v(vcm)", before),
                    common("v(xdut.x2p)", "v(xdut.x2n)") - at(waves, "v(vcm)", before),
                    common("v(xdut.s1p)", "v(xdut.s1n)") - at(waves, "v(vcmi)", before),
                    common("v(xdut.s2p)", "v(xdut.s2n)") - at(waves, "v(vcmi)", before)]

    last = ends[-1]
    sum2_cm = (at(waves, "v(xdut.s2p)", last) + at(waves, "v(xdut.s2n)", last)) / 2 - at(waves, "v(vcmi)", last)

    return codes, {
        "bubbles": bubbles,
        "wrong_decisions": wrong,
        "output_cm_error_mv": max(abs(final1), abs(final2)) * 1e3,
        "power_uw": power * 1e6,
        "startup_cycles": startup,
        "output_cm_movement_mv": movement * 1e3,
        "x1_peak_mv": float(np.max(np.abs(x1))) * 1e3,
        "x2_peak_mv": float(np.max(np.abs(x2))) * 1e3,
        "x1_first_mv": float(x1[0]) * 1e3,
        "ota2_sum_cm_error_mv": float(sum2_cm) * 1e3,
        "reset_cm_error_mv": float(np.max(np.abs(reset_errors))) * 1e3,
        "element_count_errors": count_errors,
        "element_margin_ns": float(min(margins)) * 1e9,
        # a run whose E never moves, at a code of 0 or 4, has no such edge and reads a quarter period
        "element_after_p2r_ns": float(min(after_top, default=PERIOD / 4)) * 1e9,
    }


def model_agreement(header, netlist, folder, dcin, x1_peak_mv):
    """The real-number model, noiseless, from the same start state and input, with the parameters
    of quick block simulations at this corner and sample; its peak |X1| against the transistors'."""
    from inumo import blocks, model

    values = model.parameters(blocks.simulate("quick", folder / "blocks", header, netlist),
                              os.environ.get("SIGNOFF_TEMP"))
    _, x1, _ = model.dc_run(folder / "model", values, dcin)
    peak = float(np.max(np.abs(x1))) * 1e3
    return {"x1_model_peak_mv": peak, "x1_error_pct": abs(peak - x1_peak_mv) / x1_peak_mv * 100}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        dcin = float(os.environ["SIGNOFF_DCIN"])
    except KeyError as missing:
        sys.exit(f"dc bench: {missing} is not set")

    preset = start_code(dcin)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")

    # ngspice stops now and then on "timestep too small" at a clock-generator or comparator edge,
    # at every tolerance, solver and integration method tried (design notes, Whole-modulator
    # transient too slow and stopping). A stopped run is taken up again from a quiet point before
    # the stop, from every node voltage there, with the next of four tolerances, none looser than
    # the first; a run from a quiet point that stops again within its first cycle starts from the
    # same point with the next tolerance, since a new run from zero would retrace the first run to
    # its stop; before reset has ended it starts again from zero. More than MAX_STOPS stops fail.
    build_logic(folder)
    t0, state, stops, kept, pointer = 0.0, None, 0, None, 0
    reltols = ("1e-4", "7e-5", "5e-5", "8.5e-5")
    while True:
        reltol = reltols[stops % len(reltols)]
        (folder / "dc.sp").write_text(deck(header, netlist, dcin, preset, reltol, t0, state, pointer=pointer))
        for old in ("dc_part.txt", "dc_state.raw"):
            (folder / old).unlink(missing_ok=True)
        with open(folder / f"dc_{stops}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, env=env,
                                  stdout=log, stderr=subprocess.STDOUT)
        output = (folder / f"dc_{stops}.log").read_text(errors="replace").replace("\r", "\n")
        other = [line for line in output.splitlines() if "rror" in line]
        if done.returncode != 0 or other or not (folder / "dc_part.txt").exists():
            sys.exit(f"dc bench: ngspice failed (exit {done.returncode}):\n" + "\n".join(other)[-2000:])
        part = read_waves(folder / "dc_part.txt")
        part["time"] = part["time"] + t0
        kept = part if kept is None else {name: np.concatenate([kept[name][kept["time"] < t0], part[name]])
                                         for name in kept}
        if not (folder / "dc_state.raw").exists():
            break
        stops += 1
        reached = float(part["time"][-1])
        print(f"dc bench: solver stop {stops} at {reached * 1e6:.4f} us", file=sys.stderr)
        if stops > MAX_STOPS:
            sys.exit(f"dc bench: {stops} solver stops, more than {MAX_STOPS}")
        start = restart_time(reached, t0)
        if start is None and t0 > 0:
            pass  # the same quiet point, state and pointer again, with the next tolerance
        elif start is None:
            t0, state, kept, pointer = 0.0, None, None, 0
        else:
            state = rawfile.node_voltages_at(folder / "dc_state.raw", start - t0)
            pointer = pointer_at(kept, start, vdd)
            t0 = start
        (folder / "dc_state.raw").unlink()

    codes, figures = measure(kept, vdd, dcin)
    figures["solver_stops"] = stops
    stream.write(folder / "codes.txt", codes, LEVELS)
    values = stream.values(folder / "codes.txt")
    figures["dc_error_pct"] = dcmean.dc_error_pct(values, dcin, FIRST, LAST)
    figures["mean_code"] = dcmean.triangular_mean(values, FIRST, LAST)
    figures.update(model_agreement(header, netlist, folder, dcin, figures["x1_peak_mv"]))
    print("codes = " + " ".join(str(c) for c in codes), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
