"""ota1 loop-gain record from the curves that benches/ota1_loop.sp writes at one corner."""
import re
import sys
from pathlib import Path

import numpy as np

import record

# wrdata writes a frequency column before every vector, in this order
VECTORS = ["hold_gain_db", "hold_phase_deg", "phase2_gain_db", "phase2_phase_deg", "hold_cm_gain_db", "hold_cm_phase_deg"]
MARGINS = {"hold": "pm_hold_deg", "phase2": "pm_int_deg", "hold_cm": "cm_pm_hold_deg"}


def curves(data):
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 2 * len(VECTORS):
        raise record.RecordError(f"{data}: {table.shape[1]} columns, {2 * len(VECTORS)} expected")
    frequency = table[:, 0]
    if not np.all(table[:, 0::2] == frequency[:, None]) or np.any(np.diff(frequency) <= 0):
        raise record.RecordError(f"{data}: frequency columns disagree or do not rise")
    if not np.all(np.isfinite(table)):
        raise record.RecordError(f"{data}: non-finite value")
    values = dict(zip(VECTORS, table[:, 1::2].T))
    # the deck keeps 180 deg plus the phase, which reads as the margin at the crossing
    for name in VECTORS:
        if name.endswith("_phase_deg"):
            values[name] = values[name] - 180.0
    return frequency, values


def margin(frequency, gain, phase):
    """Phase margin at the last downward 0 dB crossing, interpolated on log frequency."""
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(falls) == 0:
        raise record.RecordError("loop gain never falls through 0 dB")
    index = falls[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    return 180.0 + phase[index] + share * (phase[index + 1] - phase[index])


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise record.RecordError(f"{log} prints no {name}")
    return float(found[-1])


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: ota1_loop.py RUN_FOLDER CORNER RECORD_CSV")
    run, corner, output = Path(arguments[0]), arguments[1], Path(arguments[2])
    folder = run / "spec" / "ota1_loop" / corner
    try:
        data, log = folder / "ota1_loop.dat", folder / "run.log"
        for needed in (data, log):
            if not needed.is_file():
                raise record.RecordError(f"{needed} is missing: run signoff sim ... ota1_loop --corner {corner} first")
        frequency, values = curves(data)

        # the curve must give the margins that the bench printed
        notes = []
        for loop, name in MARGINS.items():
            found = margin(frequency, values[f"{loop}_gain_db"], values[f"{loop}_phase_deg"])
            stated = printed(log, name)
            if abs(found - stated) > 0.5:
                raise record.RecordError(f"{loop} margin {found:.2f} deg from the curve, {stated:.2f} deg printed")
            notes.append(f"{name} = {stated:.6g} at {corner}")

        rows = [[f"{f:.6e}", *(f"{values[name][index]:.5f}" for name in VECTORS)] for index, f in enumerate(frequency)]
        record.write(output, "record-ota1-loop", ["frequency_hz", *VECTORS], rows, notes)
    except record.RecordError as error:
        sys.exit(f"ota1_loop: {error}")
    print(f"ota1_loop: {len(rows)} frequencies written to {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
