"""Plots of the datasheet, drawn from the records in doc/records."""
import argparse
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
from records.record import RecordError, read
from inumo import sinc3 as decimator

DOC = Path(__file__).resolve().parent
BAND_HZ = 10e3
SNDR_MIN_DB = 76
SNDR_STRETCH_DB = 80
LAYOUT = DOC / "quantizer_layout.png"


def figure(rows=1, height=3.4):
    plot, axes = plt.subplots(rows, 1, figsize=(6.4, height), dpi=100, sharex=rows > 1, squeeze=False)
    return plot, axes[:, 0]


def finish(plot, path, comments):
    # the record's first line names the make target and commit
    footer = "\n".join(textwrap.wrap("record: " + comments[0].lstrip("# "), 130))
    plot.text(0.01, 0.005, footer, fontsize=5.5, color="0.4", va="bottom")
    plot.tight_layout(rect=(0, 0.03 * (footer.count("\n") + 1), 1, 1))
    plot.savefig(path, dpi=100)
    plt.close(plot)


def numbers(rows, *names):
    try:
        return [[float(row[name]) for row in rows] for name in names]
    except ValueError as error:
        raise RecordError(f"unreadable number: {error}") from None


def sndr_sweep(records, out):
    rows, comments = read(records / "sndr_sweep.csv", ["corner", "amplitude_dbfs", "sndr_db"])
    curves = defaultdict(list)
    for row in rows:
        label = row["corner"] + (f" sample {row['sample']}" if row.get("sample") not in (None, "", "0") else "")
        amplitude, sndr = numbers([row], "amplitude_dbfs", "sndr_db")
        curves[label].append((amplitude[0], sndr[0]))
    plot, (axis,) = figure()
    for label, points in sorted(curves.items()):
        amplitudes = [point[0] for point in points]
        if len(set(amplitudes)) != len(amplitudes):
            raise RecordError(f"sndr_sweep.csv: {label} has one amplitude twice")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=4, linewidth=1, label=label)
    axis.axhline(SNDR_MIN_DB, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(SNDR_STRETCH_DB, color="0.5", linestyle=":", linewidth=0.8)
    axis.text(axis.get_xlim()[0], SNDR_MIN_DB, f" {SNDR_MIN_DB} dB", va="bottom", fontsize=7)
    axis.text(axis.get_xlim()[0], SNDR_STRETCH_DB, f" {SNDR_STRETCH_DB} dB", va="bottom", fontsize=7, color="0.4")
    axis.set_xlabel("Input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    finish(plot, out / "sndr_amplitude.png", comments)


def spectrum(records, out):
    rows, comments = read(records / "spectrum.csv", ["frequency_hz", "power_dbfs"])
    frequency, power = numbers(rows, "frequency_hz", "power_dbfs")
    shown = [(f, p) for f, p in zip(frequency, power) if f > 0]
    if not shown:
        raise RecordError("spectrum.csv has no bin above 0 Hz")
    plot, (axis,) = figure()
    axis.semilogx([f for f, _ in shown], [p for _, p in shown], linewidth=0.5, color="C0")
    axis.axvline(BAND_HZ, color="k", linestyle="--", linewidth=0.8)
    axis.text(BAND_HZ, axis.get_ylim()[1], " 10 kHz", va="top", fontsize=7)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS)")
    axis.grid(True, which="both", linewidth=0.3)
    finish(plot, out / "spectrum.png", comments)


def dc_transfer(records, out):
    rows, comments = read(records / "dc_transfer.csv", ["corner", "sample", "dcin", "mean_code", "dc_error_pct"])
    plot, (transfer, error) = figure(2, 4.6)
    groups = defaultdict(list)
    for row in rows:
        dcin, mean_code = numbers([row], "dcin", "mean_code")
        groups[(row["corner"], row["sample"] != "0")].append((dcin[0], mean_code[0]))
    for index, ((corner, mismatch), points) in enumerate(sorted(groups.items())):
        points.sort()
        style = dict(marker="o" if not mismatch else "x", markersize=4, linestyle="none",
                     label=corner + (" with mismatch" if mismatch else ""), color=f"C{index}")
        # corners at one input are drawn side by side, 0.01 FS apart
        shift = 0.01 * (index - (len(groups) - 1) / 2)
        transfer.plot([p[0] + shift for p in points], [p[1] for p in points], **style)
        error.plot([p[0] + shift for p in points], [100 * (p[1] - p[0]) for p in points], **style)
    transfer.plot([-0.55, 0.55], [-0.55, 0.55], color="0.6", linewidth=0.6)
    transfer.set_ylabel("Mean code (FS)")
    error.axhline(0, color="0.6", linewidth=0.6)
    error.set_ylabel("Error (% of FS)")
    error.set_xlabel("DC input (FS)")
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
    transfer.legend(fontsize=7, ncol=2)
    finish(plot, out / "dc_transfer.png", comments)


def ota1_loop(records, out):
    loops = {"hold": "phase-1 hold", "phase2": "phase 2", "hold_cm": "phase-1 hold, common mode"}
    columns = ["frequency_hz"] + [f"{loop}_{part}" for loop in loops for part in ("gain_db", "phase_deg")]
    rows, comments = read(records / "ota1_loop_tt.csv", columns)
    frequency, = numbers(rows, "frequency_hz")
    plot, (gain, phase) = figure(2, 4.8)
    for loop, label in loops.items():
        magnitude, angle = numbers(rows, f"{loop}_gain_db", f"{loop}_phase_deg")
        gain.semilogx(frequency, magnitude, linewidth=1, label=label)
        phase.semilogx(frequency, angle, linewidth=1, label=label)
    gain.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    margins = [line.lstrip("# ") for line in comments[1:] if "pm_" in line]
    if margins:
        phase.text(0.01, 0.04, "\n".join(margins), transform=phase.transAxes, fontsize=6.5, va="bottom")
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7)
    finish(plot, out / "ota1_loop_tt.png", comments)


def sinc3_response(records, out):
    # the transfer function itself, so there is no record behind this plot
    frequency = np.linspace(1.0, decimator.RATE / 2, 20000)
    plot, (axis,) = figure(1, 3.4)
    for ratio in decimator.RATIOS:
        gain = 20 * np.log10(np.maximum(decimator.response(frequency, ratio), 1e-12))
        axis.plot(frequency / 1e3, gain, linewidth=0.8,
                  label=f"ratio {ratio}, {decimator.RATE / ratio / 1e3:.0f} kS/s, droop {decimator.droop_db(ratio):.2f} dB "
                        f"at 10 kHz, folded bands {decimator.alias_attenuation_db(ratio):.1f} dB down")
    axis.axvspan(0, decimator.BAND_HZ / 1e3, color="0.9")
    axis.set_ylim(-120, 5)
    axis.set_xlim(0, decimator.RATE / 2 / 1e3)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Gain against DC (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper right")
    finish(plot, out / "sinc3_response.png", ["computed from inumo/sinc3.py (response, droop_db, alias_attenuation_db)"])


def layout(records, out):
    # drawn by layout/plot.py from the built GDS, and only checked here
    if not LAYOUT.is_file():
        raise RecordError(f"{LAYOUT} is missing: run make layout, then python3 layout/plot.py")


MADE_BY = {
    "sndr": "the model's amplitude sweep",
    "spectrum": "the model's amplitude sweep",
    "dc": "make record-dc, after signoff run signoff/inumo.toml",
    "ota1_loop": "make record-ota1-loop",
    "layout": "layout/plot.py",
    "sinc3": "inumo/sinc3.py",
}
PLOTS = {"sndr": sndr_sweep, "spectrum": spectrum, "dc": dc_transfer, "ota1_loop": ota1_loop, "layout": layout,
         "sinc3": sinc3_response}


def main():
    parser = argparse.ArgumentParser(description="draws the datasheet's plots")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all of them by default")
    parser.add_argument("--records", type=Path, default=DOC / "records")
    parser.add_argument("--out", type=Path, default=DOC)
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in arguments.plots or PLOTS:
        try:
            PLOTS[name](arguments.records, arguments.out)
            print(f"plots: {name} done")
        except RecordError as error:
            failed.append(name)
            print(f"plots: {name} failed: {error} (made by {MADE_BY[name]})", file=sys.stderr)
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(arguments.plots or PLOTS)} failed ({', '.join(failed)})")


if __name__ == "__main__":
    main()
