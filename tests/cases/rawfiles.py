"""Small ngspice binary raw files written the way ngspice writes them (a text header, then
float64 values point by point), for the tests of inumo.rawfile."""
import numpy as np


def write(path, names, rows, points=None, binary=True):
    rows = np.asarray(rows, dtype=np.float64)
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            handle.write(rows.tobytes())
