"""Self-checking DWA testbench around the real-number model, in Icarus."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/dwa_bench.sv", "model/inumo_model.sv", "rtl/dwa.sv"]
PLUSARGS = ["+cycles=4096", "+amplitude_dbfs=-2", "+bin=3", "+samples=4096", "+dwa=1", "+noise=0"]


def simulate(top, sources, plusargs, figure):
    """Builds and runs one Icarus bench in the run folder, echoes what it printed and returns
    the value printed as `figure`; exits non-zero if the build or the run fails."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix=f"{top}_"))
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in sources if not (ROOT / name).exists()]
    if missing:
        sys.exit(f"{top}: missing " + " ".join(missing))

    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp")]
                           + [str(ROOT / name) for name in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"{top}: iverilog failed (exit {build.returncode}):\n{build.stdout}{build.stderr}")

    done = subprocess.run(["vvp", "-n", str(folder / f"{top}.vvp")] + plusargs,
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="", file=sys.stderr)
    if done.returncode != 0:
        sys.exit(f"{top}: vvp failed (exit {done.returncode}):\n{done.stderr}")
    if "$finish called" not in done.stdout + done.stderr:
        sys.exit(f"{top}: the simulation did not reach its end")

    values = re.findall(rf"(?m)^{figure} = (\d+)$", done.stdout)
    if len(values) != 1:
        sys.exit(f"{top}: expected one line '{figure} = N', found {len(values)}")
    return int(values[0])


def main():
    failures = simulate("dwa_bench", SOURCES, PLUSARGS, "failures")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
