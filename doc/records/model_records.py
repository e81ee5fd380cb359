"""Long records of the real-number model, from the parameter files that sndr runs leave."""
import sys
from pathlib import Path

import numpy as np

import record

sys.path.insert(0, str(record.ROOT))
from inumo import model, sndr, sndr_bench  # noqa: E402

RATE = 1.28e6
SWEEP_DBFS = (-80, -60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5, -1)
IDLE_DCIN = (0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.251, 0.5005)


def sweep(folder, labelled):
    rows = []
    for corner, path in labelled:
        values = sndr_bench.read_parameters(path)
        for amplitude, value, _, _ in sndr_bench.sweep(folder / corner, values, SWEEP_DBFS):
            rows.append((corner, amplitude, f"{value:.2f}"))
    return ["corner", "amplitude_dbfs", "sndr_db"], rows, []


def spectrum(folder, labelled):
    corner, path = labelled[0]
    values = sndr_bench.read_parameters(path)
    best = max(sndr_bench.sweep(folder, values), key=lambda row: row[1])
    codes, _, _, _ = model.run(folder, values, samples=sndr_bench.SAMPLES, amplitude_dbfs=best[0],
                               signal_bin=sndr_bench.SIGNAL_BIN, noise=True, seed=sndr_bench.SEED,
                               name="spectrum")
    power = sndr_bench.spectrum_dbfs(codes)
    edge = sndr_bench.SAMPLES // (2 * sndr_bench.OSR)

    # every bin of the band, then the strongest bin of each group of 16 above it
    rows = [(f"{index * RATE / sndr_bench.SAMPLES:.2f}", f"{power[index]:.2f}") for index in range(edge + 1)]
    for start in range(edge + 1, len(power), 16):
        index = start + int(np.argmax(power[start:start + 16]))
        rows.append((f"{index * RATE / sndr_bench.SAMPLES:.2f}", f"{power[index]:.2f}"))
    notes = [f"{corner}, peak at {best[0]} dBFS, {best[1]:.2f} dB"]
    return ["frequency_hz", "power_dbfs"], rows, notes


def idle_tones(folder, labelled):
    corner, path = labelled[0]
    values = sndr_bench.read_parameters(path)
    binary = model.build(folder)
    edge = sndr_bench.SAMPLES // (2 * sndr_bench.OSR)
    rows = []
    for dcin in IDLE_DCIN:
        codes, _, _, _ = model.run(folder, values, samples=sndr_bench.SAMPLES, dcin=dcin, noise=True,
                                   seed=sndr_bench.SEED, name=f"idle_{dcin}", binary=binary)
        power = sndr_bench.spectrum_dbfs(codes)
        index = sndr.DC_BINS + int(np.argmax(power[sndr.DC_BINS:edge + 1]))
        rows.append((dcin, f"{index * RATE / sndr_bench.SAMPLES:.2f}", f"{power[index]:.2f}"))
    return ["dcin_fs", "tone_frequency_hz", "tone_power_dbfs"], rows, [f"{corner}, strongest in-band bin"]


def dwa_bypass(folder, labelled):
    rows = []
    for label, path in labelled:
        values = sndr_bench.read_parameters(path)
        for dwa in (False, True):
            best = max(sndr_bench.sweep(folder / label, values, dwa=dwa), key=lambda row: row[1])
            rows.append((label, "on" if dwa else "bypassed", f"{best[1]:.2f}", best[0]))
    return ["sample", "dwa", "sndr_peak_db", "peak_amplitude_dbfs"], rows, []


KINDS = {"sndr-sweep": sweep, "spectrum": spectrum, "idle-tones": idle_tones, "dwa-bypass": dwa_bypass}


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in KINDS or not all("=" in word for word in sys.argv[3:]):
        sys.exit(f"usage: model_records.py {{{','.join(KINDS)}}} OUTPUT LABEL=PARAMETERS...")
    kind, output = sys.argv[1], Path(sys.argv[2])
    labelled = [tuple(word.split("=", 1)) for word in sys.argv[3:]]
    folder = record.ROOT / "build" / "records" / kind
    try:
        columns, rows, notes = KINDS[kind](folder, labelled)
        record.write(output, kind, columns, rows, notes)
    except (model.ModelError, record.RecordError, ValueError, OSError) as failure:
        sys.exit(f"model_records: {failure}")


if __name__ == "__main__":
    main()
