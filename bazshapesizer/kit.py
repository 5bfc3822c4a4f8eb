import os
import shutil
import subprocess
from pathlib import Path

LIBRARY = "libs.tech/combined/sky130.lib.spice"
MINUTES = 5


def library(kit_folder, error):
    """The kit's combined model library under PDK_ROOT, with ngspice to run it."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise error("PDK_ROOT is not set")
    path = Path(pdk_root) / kit_folder / LIBRARY
    if not path.is_file():
        raise error(f"no model library at {path}")
    if shutil.which("ngspice") is None:
        raise error("ngspice is not installed")
    return path


def run(folder, name, what, error):
    """Run one deck in its folder with the sign-off's compatibility mode and one thread, and return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish the {what} deck") from None
    log = done.stdout + done.stderr
    (folder / name).with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise error(f"ngspice failed on the {what} deck:\n{log[-2000:]}")
    return log
