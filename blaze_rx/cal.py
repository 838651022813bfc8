"""Command bench cal: calibrate from a start code on transistors, then rank every code by an AC sweep.

Prints gap_db, the gain at the code found below that of the best code, with the found and best codes.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, measure, spice
from .measure import MeasureError
from .post import first_rise

ROOT = Path(__file__).resolve().parent.parent
BITS = ("b3", "b2", "b1", "b0")


def calibration_deck(header, netlist, folder, start_code):
    glue = spice.linked_cosim((ROOT / "bench/cal_ctrl_cosim.spice").read_text(), ROOT, folder)
    (folder / "cal_ctrl_cosim.spice").write_text(glue)
    return f"""cal: calibration from start code {start_code}
.include {header}
.include {netlist}
.include {ROOT}/ip/blaze_rx.spice
.include {spice.standard_cells()}
.include cal_ctrl_cosim.spice
.include {ROOT}/bench/chip_sources.spice
.param start_code={start_code}
.control
* trtol as in bench/top.spice
set xtrtol=7
save v(done) v(b3) v(b2) v(b1) v(b0)
stop when v(done) > 0.6
tran 20p 3.2u 0 20p
let t_end = time[length(time)-1] + 20n
delete all
stop when time > $&t_end
resume
wrdata cal.txt v(done) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


def sweep_deck(header, netlist):
    """The chip in operation (cal_en low, LO off), its bank bits from DC sources, one AC point a code.

    The track switches are held on, so the holds and the comparator's inputs sit on the detector's output in the
    operating point rather than float.
    """
    lines = [f"cal: LO-off tank gain of every code", f".include {header}", f".include {netlist}", f".include {ROOT}/ip/blaze_rx.spice",
             "Vdd vdd 0 {vdd}", "Iref 0 iref 20u",
             "Vrf_p rfs_p 0 dc 0 ac 0.5", "Vrf_n rfs_n 0 dc 0 ac 0.5 180",
             "Rrf_p rfs_p rfb_p 50", "Rrf_n rfs_n rfb_n 50", "Cblock_p rfb_p rf_p 100p", "Cblock_n rfb_n rf_n 100p",
             "Rlo_p lo_p 0 50", "Rlo_n lo_n 0 50", "Vtune vtune_s 0 {vdd/2}", "Rtune vtune_s vtune 1k",
             *(f"V{bit} {bit}_s 0 0\nR{bit} {bit}_s {bit} 100" for bit in BITS),
             *(f"V{pin} {pin} 0 0" for pin in ("cal_en", "az", "latch")),
             *(f"V{pin} {pin} 0 {{vdd}}" for pin in ("trk_a", "trk_b")),
             "Ccmp cmp 0 5f", *chain.if_loads(), chain.INSTANCE,
             ".control"]
    for code in range(16):
        for index, bit in enumerate(BITS):
            level = "{vdd}" if code >> (3 - index) & 1 else "0"
            lines.append(f"alter v{bit} dc = {level}")
        lines += ["ac lin 1 1.3g 1.3g", "let gain = mag(v(xdut.tank_p) - v(xdut.tank_n)) / 0.5",
                  f'echo "code_gain {code} $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


def gains_from_log(log):
    found = dict(re.findall(r"(?m)^code_gain (\d+) (\S+)\s*$", log))
    if sorted(map(int, found)) != list(range(16)):
        raise MeasureError(f"the sweep gave gains for codes {sorted(map(int, found))}, not all of 0 to 15")
    try:
        return np.array([20 * np.log10(float(found[str(code)])) for code in range(16)])
    except ValueError as error:
        raise MeasureError(f"a gain of the sweep is not a number ({error})") from None


def found_code(folder, vdd):
    time, (done, *bits) = measure.read_wrdata(folder / "cal.txt", "rrrrr")
    first_rise(time, done, vdd / 2)
    return measure.code_from_levels([bit[-1] for bit in bits], vdd)


def parse_start_code(text):
    """The start code as signoff passes it ("0" or "0.0"); a fraction or a word is refused."""
    value = float(text)
    if value != int(value):
        raise MeasureError(f"start code {text} is not a whole number")
    return int(value)


def main():
    try:
        header, netlist, folder = spice.environment_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        start_code = parse_start_code(os.environ["SIGNOFF_START_CODE"])
        if not 0 <= start_code <= 15:
            raise MeasureError(f"start code {start_code} is not one of 0 to 15")
        # alter takes no parameter, so the supply goes into the sweep deck as a number.
        spice.run(calibration_deck(header, netlist, folder, start_code), folder, "calibration")
        code = found_code(folder, vdd)
        gains = gains_from_log(spice.run(sweep_deck(header, netlist).replace("{vdd}", f"{vdd:g}"), folder, "sweep"))
        gap = measure.gap_db(gains, code)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    print(f"gap_db = {gap:.6g}")
    print(f"found_code = {code}")
    print(f"best_code = {int(np.argmax(gains))}")
    print(f"best_gain_db = {gains.max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
