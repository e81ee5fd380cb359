import importlib
import pkgutil
import re
from pathlib import Path

import pytest

import sizing
from sizing.devices import junctions

ROOT = Path(__file__).resolve().parents[1]
SIZING_MODULES = [name for _, name, _ in pkgutil.iter_modules(sizing.__path__)
                  if hasattr(importlib.import_module(f"sizing.{name}"), "derive")]


def instances(path):
    """Instance lines of a SPICE file, continuation lines joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx":
            params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
            cell = [w for w in words[1:] if "=" not in w][-1]
            found[words[0]] = {"cell": cell, "params": params}
    return found


def micro(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([up]?)", text)
    assert match, f"cannot read {text!r}"
    return float(match.group(1))


def derived():
    for module in SIZING_MODULES:
        for path, devices in importlib.import_module(f"sizing.{module}").derive().items():
            for name, size in devices.items():
                yield module, path, name, size


@pytest.mark.parametrize("module", SIZING_MODULES)
def test_circuit_sizes_are_the_derived_ones(module):
    for path, devices in importlib.import_module(f"sizing.{module}").derive().items():
        placed = instances(ROOT / path)
        for name, size in devices.items():
            assert name in placed, f"{path}: no instance {name}"
            params = placed[name]["params"]
            for key, value in size.items():
                assert key in params, f"{path} {name}: no {key}"
                assert micro(params[key]) == pytest.approx(value, rel=1e-3, abs=1e-3), \
                    f"{path} {name}: {key} = {params[key]}, derived {value}"


def mos_lines():
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for name, entry in instances(path).items():
            if entry["cell"].startswith("sg13_lv_"):
                yield path.name, name, entry["params"]


def test_every_mos_has_its_junctions():
    count = 0
    for path, name, params in mos_lines():
        count += 1
        w = micro(params["w"])
        ng = int(params.get("ng", "1"))
        expected = junctions(w, ng)
        for key in ("as", "ad", "ps", "pd"):
            assert key in params, f"{path} {name}: no {key}"
            assert micro(params[key]) == pytest.approx(expected[key], rel=0.01), \
                f"{path} {name}: {key} = {params[key]}, kit formula {expected[key]:.4g}"
    assert count > 0


def test_no_multiplier_on_our_subcircuits():
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for name, entry in instances(path).items():
            if not entry["cell"].startswith(("sg13_", "cap_", "rppd", "rhigh", "rsil")):
                assert "m" not in entry["params"], f"{path.name} {name}: m= on {entry['cell']}"
