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


def start(deck, folder, name):
    """Start one deck in batch mode beside the caller's own runs; finish() collects it."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    return process, folder, name


def finish(started):
    """The log of a started run; any error line or a non-zero exit is a failure.

    The run has no time-out of its own: signoff's time-out for the bench, with the configuration's patience, ends the
    command and every ngspice run it started (signoff kills the command's process group).
    """
    process, folder, name = started
    log, _ = process.communicate()
    (folder / f"{name}.log").write_text(log)
    found = FAILURE.search(log)
    if process.returncode != 0 or found:
        raise MeasureError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {process.returncode}'}); see {folder / name}.log")
    return log


def stop(started):
    """End a started run that is no longer wanted."""
    process = started[0]
    if process.poll() is None:
        process.kill()
        process.communicate()


def run(deck, folder, name):
    """Run one deck in batch mode and return its log, as finish() judges it."""
    return finish(start(deck, folder, name))


def on_cells(text, header, netlist, cells):
    """A bench deck with its includes of ip/CELL.spice, one a cell, replaced by this run's header and cells.

    cells is one name or a list. The first include becomes the header and cells, and the others are dropped, since
    the run's cells hold every block.
    """
    cells = [cells] if isinstance(cells, str) else list(cells)
    if not cells:
        raise MeasureError("no cell to replace")
    for index, cell in enumerate(cells):
        include = f".include ../ip/{cell}.spice"
        if len(re.findall(rf"(?m)^{re.escape(include)}[ \t]*$", text)) != 1:
            raise MeasureError(f"the deck does not include ../ip/{cell}.spice exactly once")
        replacement = f".include {header}\n.include {netlist}" if index == 0 else ""
        text = re.sub(rf"(?m)^{re.escape(include)}[ \t]*$", lambda _: replacement, text)
    return text


def with_param(text, name, value):
    """The deck with the value of one .param replaced; the name must be set on exactly one .param line."""
    setting = re.compile(rf"(?im)^(\.param\b.*?\s){re.escape(name)}=\S+")
    if len(setting.findall(text)) != 1:
        raise MeasureError(f"the deck does not set .param {name} exactly once")
    return setting.sub(lambda match: f"{match[1]}{name}={value:.6g}", text)


def linked_cosim(text, root, folder):
    """The glue with its model path linked into the run folder, since ngspice lowers the case of sim_args."""
    target = Path(root, "build/rtl/cal_ctrl.vvp")
    if not target.is_file():
        raise MeasureError(f"{target} is missing: run make rtl")
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return re.sub(r"\$ROOT/build/rtl/cal_ctrl\.vvp", "./cal_ctrl.vvp", text)
