"""Run ngspice decks on the IHP SG13G2 models at one corner."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt_1v20_27C": ("tt", 1.2, 27, "typ"),
    "ss_1v08_m40C": ("ss", 1.08, -40, "wcs"),
    "ff_1v32_105C": ("ff", 1.32, 105, "bcs"),
}


def header(corner):
    process, vdd, temp, passive = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".include {STDCELLS}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4",
    ])


def run(deck, folder, name):
    """Write and run one deck in folder; returns the log text. Raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {bad[:3] or done.returncode}")
    return log


def columns(path):
    """Read a wrdata file: every other column is the scale, so keep the first scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    return np.column_stack([data[:, 0], data[:, 1::2]])
