import os
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "passive": "typ"},
    "ss_hot": {"process": "ss", "vdd": 1.14, "temp": 85, "passive": "wcs"},
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": 0, "passive": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.32, "temp": 0, "passive": "bcs"},
}


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['passive']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['passive']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".option reltol=1e-4",
        "",
    ])


def run(deck, outputs=()):
    """Run one ngspice deck in a scratch folder; return the text of each output file."""
    with tempfile.TemporaryDirectory(prefix="inumo-sizing-") as work:
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", work)
        Path(work, "deck.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                              capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or "error" in done.stdout.lower().split("simulation executed")[0]:
            raise RuntimeError(f"ngspice failed:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
        texts = {}
        for name in outputs:
            path = Path(work, name)
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}:\n{done.stdout[-3000:]}")
            texts[name] = path.read_text()
        return texts
