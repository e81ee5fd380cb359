"""Reader of ngspice's binary raw files (real transient data), and the node voltages at one time."""
import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Variable names and an array of points by variables; a short or garbled file is refused."""
    names, points, count = [], None, None
    with open(path, "rb") as handle:
        while True:
            raw_line = handle.readline()
            if not raw_line:
                raise RawError(f"{path}: no binary section")
            line = raw_line.decode("latin-1")
            if line.startswith("No. Variables:"):
                count = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":", 1)[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise RawError(f"{path}: complex data")
            elif line.startswith("Variables:"):
                if count is None:
                    raise RawError(f"{path}: variables before their count")
                for _ in range(count):
                    words = handle.readline().decode("latin-1").split()
                    if len(words) < 3:
                        raise RawError(f"{path}: unreadable variable line")
                    names.append(words[1])
            elif line.startswith("Binary:"):
                break
        if count is None or points is None or len(names) != count or names[0] != "time":
            raise RawError(f"{path}: header without time, counts or names")
        data = np.fromfile(handle, dtype=np.float64)
    usable = len(data) // count
    if usable < 2:
        raise RawError(f"{path}: fewer than two points")
    return names, data[:usable * count].reshape(usable, count)


def node_voltages_at(path, when):
    """Voltage of every netlist node at time `when`, interpolated between the two points around it.

    Internal nodes of compiled device models (names with '#') and branch currents are left out:
    the operating point solves them from the nodes around them. ngspice writes a node as v(name)."""
    names, data = read(path)
    time = data[:, 0]
    if not time[0] <= when <= time[-1]:
        raise RawError(f"{path}: {when:.4e} s is outside {time[0]:.4e} to {time[-1]:.4e} s")
    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        # nodes are written as v(name); currents and vectors made by the control section are not
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        voltages[node] = float(np.interp(when, time, data[:, index]))
    if not voltages:
        raise RawError(f"{path}: no node voltages")
    return voltages
