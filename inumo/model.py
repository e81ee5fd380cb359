"""The real-number model in Icarus Verilog: build, parameter file, runs and their output."""
import subprocess
from pathlib import Path

import numpy as np

from inumo import start, wiring

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "dwa.sv", ROOT / "model" / "inumo_model.sv", ROOT / "model" / "inumo_model_tb.sv"]
BINARY = "inumo_model.vvp"
DC_CYCLES = 96

# keys of the parameter file, as the testbench reads them; the block figures carry the same names
BLOCK_KEYS = (["ota1_gain", "ota2_gain", "ota1_bandwidth_hz", "ota2_bandwidth_hz",
               "ota1_slew_v_per_s", "ota2_slew_v_per_s"]
              + [f"cu1_{side}{k}" for side in "pn" for k in range(4)]
              + ["cf1_p", "cf1_n", "cs2_p", "cs2_n", "cf2_p", "cf2_n"]
              + [f"trip{k}" for k in range(1, 5)])
NOISE_KEYS = ["ota1_noise_v2"]
OTHER_KEYS = ["vref", "integration_time", "temperature_k", "osr", "ff_u", "ff_x1", "ff_x2"]

# feedforward weights of the summing capacitors (Cu, 2 Cu, Cu), signed as the top level wires them
FEEDFORWARD = {"u": 1.0, "x1": 2.0, "x2": 1.0}


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compiles the model and its testbench into the folder; returns the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / BINARY
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed: {done.stderr.strip()[-2000:]}")
    return binary


def parameters(blocks, temperature_c=None, noise=False):
    """Parameter set of the model from the block figures; the noise figure only where asked."""
    keys = BLOCK_KEYS + (NOISE_KEYS if noise else [])
    missing = [key for key in keys if key not in blocks]
    if missing:
        raise ModelError(f"block figures lack {', '.join(missing)}")
    chosen = {key: float(blocks[key]) for key in keys}
    if temperature_c is not None:
        chosen["temperature_k"] = float(temperature_c) + 273.15
    for key, sign in wiring.quantizer_signs(ROOT).items():
        chosen[f"ff_{key}"] = sign * FEEDFORWARD[key]
    return chosen


def write_parameters(path, values):
    unknown = [key for key in values if key not in BLOCK_KEYS + NOISE_KEYS + OTHER_KEYS]
    if unknown:
        raise ModelError(f"no model parameter {', '.join(unknown)}")
    Path(path).write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items()))


def run(folder, values=None, samples=65536, dcin=None, amplitude_dbfs=-2.0, signal_bin=51,
        noise=False, seed=1, dwa=True, start_code=2, name="run", binary=None):
    """One model run; returns the per-cycle codes (0..4), X1 and X2 in volts differential, and
    the model's own messages."""
    folder = Path(folder)
    binary = Path(binary) if binary else folder / BINARY
    if not binary.exists():
        binary = build(folder)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(binary), f"+samples={samples}", f"+noise={int(noise)}",
                 f"+seed={int(seed)}", f"+dwa={int(dwa)}", f"+start_code={int(start_code)}",
                 f"+out={output}"]
    if dcin is not None:
        arguments.append(f"+dcin={dcin:.9g}")
    else:
        arguments += [f"+amplitude_dbfs={amplitude_dbfs:.6g}", f"+bin={int(signal_bin)}"]
    if values is not None:
        params = folder / f"{name}.params"
        write_parameters(params, values)
        arguments.append(f"+params={params}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    messages = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in messages.upper() or not output.exists():
        raise ModelError(f"vvp failed (exit {done.returncode}): {messages.strip()[-2000:]}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape != (samples, 3) or not np.all(np.isfinite(data)):
        raise ModelError(f"{output}: {data.shape[0]} lines of {data.shape[1]} columns, expected {samples} of 3")
    codes = data[:, 0].astype(int)
    if np.any(codes < 0) or np.any(codes > 4) or np.any(codes != data[:, 0]):
        raise ModelError(f"{output}: a code outside 0..4")
    return codes, data[:, 1], data[:, 2], messages


def dc_run(folder, values, dcin, cycles=DC_CYCLES):
    """The model noiseless from the DC bench's start state: integrators cleared, the latches on
    the code one level above dcin, RST falling at the start of a phase 2. Returns the codes of
    the strobes after reset and X1 and X2 (volts differential) at the end of each phase 2 before
    them, as lists of `cycles` values."""
    start_code = sum(start.start_code(dcin))
    codes, x1, x2, _ = run(folder, values, samples=cycles, dcin=dcin, noise=False,
                           start_code=start_code, name=f"dc_{dcin:+.3f}")
    return [int(code) for code in codes], [float(value) for value in x1], [float(value) for value in x2]
