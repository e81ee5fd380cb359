"""Feedforward wiring of the top level, read from circuits/inumo.sp: the sign with which each
quantizer input pair is connected."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the quantizer's input pairs and the top-level nets each must see, positive side first
PAIRS = {"u": ("UP", "UN", "INP", "INN"),
         "x1": ("X1P", "X1N", "X1P", "X1N"),
         "x2": ("X2P", "X2N", "X2P", "X2N")}


class WiringError(RuntimeError):
    pass


def lines(path):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def ports(path, cell):
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise WiringError(f"{path}: no subcircuit {cell}")


def instance(path, name):
    found = [line.split() for line in lines(path) if line.split()[0] == name]
    if len(found) != 1:
        raise WiringError(f"{path}: {len(found)} instances named {name}, expected one")
    return [w for w in found[0][1:] if "=" not in w]


def quantizer_signs(root=ROOT):
    """+1 or -1 for each feedforward input of the quantizer as the top level wires it."""
    top = root / "circuits" / "inumo.sp"
    words = instance(top, "Xquantizer")
    nets, cell = words[:-1], words[-1]
    names = ports(root / "circuits" / "quantizer.sp", cell)
    if len(names) != len(nets):
        raise WiringError(f"Xquantizer has {len(nets)} nets for {len(names)} ports")
    net = dict(zip(names, nets))
    signs = {}
    for key, (plus, minus, want_plus, want_minus) in PAIRS.items():
        pair = (net[plus], net[minus])
        if pair == (want_plus, want_minus):
            signs[key] = 1
        elif pair == (want_minus, want_plus):
            signs[key] = -1
        else:
            raise WiringError(f"quantizer inputs {plus}/{minus} on {pair[0]}/{pair[1]}, not the {key} pair")
    return signs

