"""ngspice runs of the project's command benches."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters|cannot open", re.I | re.M)


def environment_paths():
    """The header and the cells that signoff wrote for this run, and the run's folder."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: run this through signoff") from None


def standard_cells():
    """The kit's standard-cell netlist, for the buffers that drive the blocks from the logic."""
    try:
        path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    except KeyError:
        raise MeasureError("PDK_ROOT is not set") from None
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode; any error line, a non-zero exit or a time-out is a failure."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice took longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found:
        raise MeasureError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / name}.log")
    return log


def linked_cosim(text, root, folder):
    """The glue with its model path linked into the run folder, since ngspice lowers the case of sim_args."""
    target = Path(root, "build/rtl/cal_ctrl.vvp")
    if not target.is_file():
        raise MeasureError(f"{target} is missing: run make rtl")
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return re.sub(r"\$ROOT/build/rtl/cal_ctrl\.vvp", "./cal_ctrl.vvp", text)
