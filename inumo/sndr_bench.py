"""Peak SNDR of the real-number model, with its figures from block simulations at one corner and
mismatch sample. Signoff runs it with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_TEMP set; it prints name = number lines."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from inumo import blocks, model, sndr, stream

OSR = 64
SAMPLES = 65536
SIGNAL_BIN = 51
AMPLITUDES_DBFS = (-60, -40, -20, -10, -6, -4, -3, -2, -1)
LEVELS = 5
SEED = 1


def block_figures(values):
    """The block figures as printed, with their units in the names."""
    printed = {
        "ota1_gain_db": 20 * math.log10(values["ota1_gain"]),
        "ota2_gain_db": 20 * math.log10(values["ota2_gain"]),
        "ota1_bandwidth_mhz": values["ota1_bandwidth_hz"] / 1e6,
        "ota2_bandwidth_mhz": values["ota2_bandwidth_hz"] / 1e6,
        "ota1_slew_v_per_us": values["ota1_slew_v_per_s"] / 1e6,
        "ota2_slew_v_per_us": values["ota2_slew_v_per_s"] / 1e6,
    }
    for k in range(1, 5):
        printed[f"trip{k}_mv"] = values[f"trip{k}"] * 1e3
    for side in "pn":
        for k in range(4):
            printed[f"cu1_{side}{k}_ff"] = values[f"cu1_{side}{k}"] * 1e15
    for name in ("cf1_p", "cf1_n", "cs2_p", "cs2_n", "cf2_p", "cf2_n"):
        printed[f"{name}_ff"] = values[name] * 1e15
    return printed


def in_band_ktc(values, temperature_k):
    """kT/C of Cu1 in the band, 4kT/(Cs OSR), as the model adds it."""
    cs1 = sum((values[f"cu1_p{k}"] + values[f"cu1_n{k}"]) / 2 for k in range(4))
    return 4 * 1.380649e-23 * temperature_k / (cs1 * OSR)


def sweep(folder, values, amplitudes=AMPLITUDES_DBFS, dwa=True, seed=SEED, samples=SAMPLES):
    """SNDR, peak |X1| and peak |X2| at each amplitude, from noisy model runs."""
    folder = Path(folder)
    binary = model.build(folder)
    rows = []
    for amplitude in amplitudes:
        codes, x1, x2, _ = model.run(folder, values, samples=samples, amplitude_dbfs=amplitude,
                                     signal_bin=SIGNAL_BIN, noise=True, seed=seed, dwa=dwa,
                                     name=f"sine_{amplitude:+.0f}dbfs", binary=binary)
        levels = [stream.to_full_scale(code, LEVELS) for code in codes]
        rows.append((amplitude, sndr.sndr_db(levels, OSR, SIGNAL_BIN),
                     float(np.max(np.abs(x1))), float(np.max(np.abs(x2)))))
    return rows


def measure(header, netlist, folder, temperature_c, dwa=True):
    """Block simulations, then the amplitude sweep; returns the printed figures and the rows."""
    folder = Path(folder)
    figures = blocks.simulate("full", folder / "blocks", header, netlist)
    values = model.parameters(figures, temperature_c, noise=True)
    printed = block_figures(values)
    printed["ota1_noise_v2"] = values["ota1_noise_v2"]
    printed["ktc_noise_v2"] = in_band_ktc(values, values["temperature_k"])
    model.write_parameters(folder / "parameters.txt", values)
    rows = sweep(folder / "model", values, dwa=dwa)
    best = max(rows, key=lambda row: row[1])
    printed["sndr_peak_db"] = best[1]
    printed["peak_amplitude_dbfs"] = best[0]
    printed["x1_peak_mv"] = max(row[2] for row in rows) * 1e3
    printed["x2_peak_mv"] = max(row[3] for row in rows) * 1e3
    return printed, rows


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise model.ModelError(f"{path} line {number}: not 'key value'")
        values[words[0]] = float(words[1])
    return values


def spectrum_dbfs(codes):
    """Power of each bin against a full-scale sine's main lobe, under the same window."""
    levels = np.array([stream.to_full_scale(code, LEVELS) for code in codes])
    reference = np.sin(2 * np.pi * SIGNAL_BIN * np.arange(len(levels)) / len(levels))
    lobe = sndr.spectrum(reference)[SIGNAL_BIN - sndr.SIGNAL_HALF_WIDTH:SIGNAL_BIN + sndr.SIGNAL_HALF_WIDTH + 1].sum()
    return 10 * np.log10(np.maximum(sndr.spectrum(levels), 1e-30) / lobe)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"sndr bench: {missing} is not set")
    try:
        printed, rows = measure(header, netlist, folder, temperature_c)
    except (blocks.BlockError, model.ModelError, ValueError, OSError) as failure:
        sys.exit(f"sndr bench: {failure}")

    with open(folder / "sweep.csv", "w") as handle:
        handle.write("amplitude_dbfs,sndr_db,x1_peak_mv,x2_peak_mv\n")
        for amplitude, value, x1, x2 in rows:
            handle.write(f"{amplitude},{value:.2f},{x1 * 1e3:.1f},{x2 * 1e3:.1f}\n")
    for amplitude, value, _, x2 in rows:
        print(f"sndr bench: {amplitude:+.0f} dBFS: {value:.2f} dB, peak X2 {x2 * 1e3:.0f} mV", file=sys.stderr)
    print("sndr bench: noise in the model: kT/C of both samplers and ota1's in-band noise, "
          "the latter an estimate from .noise", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
