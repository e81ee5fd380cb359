"""DC transfer bench of the whole modulator: one corner, one input, one run of ngspice.

Signoff runs this once per corner, sample and dcin, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_DCIN set. It prints name = number lines.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from inumo import dcmean, stream

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 781.25e-9
START = 1e-6
RESET_CYCLES = 5
CYCLES = 96
FIRST, LAST = 17, 96
LEVELS = 5
FULL_SCALE = 0.6
VCMI = 0.35
CM_BAND = 0.010
CODE_DELAY = 200e-9      # code sampled this long after the strobe, in phase 2
HOLD_GUARD = 5e-9        # integrator states sampled this long before phase 2 ends


class BenchError(RuntimeError):
    pass


def start_code(dcin):
    """Code one level above the input, as the preset of the four latches."""
    level = int(round((dcin + 1.0) * (LEVELS - 1) / 2)) + 1
    if not 0 <= level < LEVELS:
        raise BenchError(f"dcin {dcin} has no level above it")
    return [1 if k < level else 0 for k in range(LEVELS - 1)]


def deck(header, netlist, dcin, preset):
    body = (ROOT / "benches" / "dc.sp").read_text().splitlines()
    lines = [body[0],
             f".include {header}",
             f".include {netlist}",
             # reltol 2e-3 keeps one run near a quarter of an hour; a looser truncation error let
             # the phase drivers' edges fall inside one step, where the solver then failed.
             # with the sparse solver the run stopped at a strobe every few tens of cycles
             ".option reltol=2e-3 abstol=1e-10 klu",
             f".include {ROOT / 'circuits' / 'inumo.sp'}",
             f".param dcin={dcin} cycles={CYCLES}",
             ".param " + " ".join(f"preset{k}={bit}" for k, bit in enumerate(preset))]
    return "\n".join(lines + body[1:]) + "\n"


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise BenchError(f"{path}: unreadable waveforms")
    return {name: data[:, i] for i, name in enumerate(names)}


def at(waves, name, times):
    return np.interp(times, waves["time"], waves[name])


def measure(waves, vdd, dcin):
    time = waves["time"]
    falls = START + (np.arange(RESET_CYCLES + CYCLES) + 0.5) * PERIOD
    release = START + (RESET_CYCLES - 1) * PERIOD + PERIOD / 2 + 12e-9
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

    # start-up: output common modes at every phase end from the first clock edge
    edges = START + np.arange(0, 2 * (RESET_CYCLES + CYCLES) - 1) * PERIOD / 2 - HOLD_GUARD + PERIOD / 2
    vcm = at(waves, "v(vcm)", edges)
    cm1 = (at(waves, "v(xdut.x1p)", edges) + at(waves, "v(xdut.x1n)", edges)) / 2 - vcm
    cm2 = (at(waves, "v(xdut.x2p)", edges) + at(waves, "v(xdut.x2n)", edges)) / 2 - vcm
    outside = np.nonzero((np.abs(cm1) > CM_BAND) | (np.abs(cm2) > CM_BAND))[0]
    startup = 0.0 if len(outside) == 0 else (outside[-1] + 1) / 2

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
        "power_uw": power * 1e6,
        "startup_cycles": startup,
        "x1_peak_mv": float(np.max(np.abs(x1))) * 1e3,
        "x2_peak_mv": float(np.max(np.abs(x2))) * 1e3,
        "x1_first_mv": float(x1[0]) * 1e3,
        "ota2_sum_cm_error_mv": float(sum2_cm) * 1e3,
        "reset_cm_error_mv": float(np.max(np.abs(reset_errors))) * 1e3,
    }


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

    # a stop on "timestep too small" is retried once with a shorter maximum step; the stops
    # fall on comparator strobes at times that move with any change of the run, so a second
    # run with other step points goes through
    attempts = ("5n", "4n")
    for number, step in enumerate(attempts, start=1):
        text = deck(header, netlist, dcin, preset).replace(".tran 1n {stop} 0 5n", f".tran 1n {{stop}} 0 {step}")
        (folder / "dc.sp").write_text(text)
        (folder / "dc_waves.txt").unlink(missing_ok=True)
        with open(folder / "dc.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        output = (folder / "dc.log").read_text(errors="replace")
        trouble = [line for line in output.splitlines() if "rror" in line or "too small" in line or "aborted" in line]
        if done.returncode == 0 and not trouble and (folder / "dc_waves.txt").exists():
            break
        stopped = any("too small" in line for line in trouble)
        print(f"dc bench: run {number} with a {step} step stopped: " + " ".join(trouble)[-300:], file=sys.stderr)
        if not stopped or number == len(attempts):
            sys.exit(f"dc bench: ngspice failed (exit {done.returncode}):\n" + "\n".join(trouble)[-2000:])

    codes, figures = measure(read_waves(folder / "dc_waves.txt"), vdd, dcin)
    figures["runs"] = number
    stream.write(folder / "codes.txt", codes, LEVELS)
    values = stream.values(folder / "codes.txt")
    figures["dc_error_pct"] = dcmean.dc_error_pct(values, dcin, FIRST, LAST)
    figures["mean_code"] = dcmean.triangular_mean(values, FIRST, LAST)
    print("codes = " + " ".join(str(c) for c in codes), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
