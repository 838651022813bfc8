"""Command bench chain_gain: the chain's conversion gain at the best code, with no climb.

An AC sweep with the LO off ranks the codes by tank gain, then the chain converts -50 dBm at the best code. Each IF
path's gain is printed, and cg_db is the lesser of the two.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError
from .post import F_IF, F_LO, F_RF, SETTLE, WINDOW

ROOT = Path(__file__).resolve().parent.parent
BITS = ("b3", "b2", "b1", "b0")
IF_PINS = ("if_i_p", "if_i_n", "if_q_p", "if_q_n")
INSTANCE = ("xdut vdd 0 rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vtune b3 b2 b1 b0 cal_en trk_a trk_b az "
            "latch cmp blaze_rx")


def if_loads():
    return [f"Cif_{pin[3:]} {pin} 0 0.5p" for pin in IF_PINS]


def bit_levels(code, vdd):
    """The bank bits' voltages for a code, MSB first."""
    return [vdd if code >> (3 - index) & 1 else 0.0 for index in range(4)]


def rf_sources(tones):
    """Each side's source as one sine a tone in series, the first carrying the AC drive."""
    lines = []
    for side, phase in (("p", 0), ("n", 180)):
        for index, (amplitude, frequency) in enumerate(tones):
            top = f"rfs_{side}" if index == 0 else f"rfs{index}_{side}"
            bottom = f"rfs{index + 1}_{side}" if index + 1 < len(tones) else "0"
            ac = f"ac 0.5 {phase}" if index == 0 else ""
            lines.append(f"Vrf{index}_{side} {top} {bottom} dc 0 {ac} sin(0 {amplitude:.6g} {frequency:g} 0 0 {phase})")
    return lines


def chip(header, netlist, vdd, code, lo_on, tones=None):
    """The chain in operation (cal_en low), with the track switches held on so the holds have a DC path.

    tones lists each RF tone's available amplitude and frequency, by default -50 dBm at 1.3 GHz.
    """
    tones = tones or [(measure.available_amplitude(-50), F_RF)]
    a_lo = measure.available_amplitude(0) if lo_on else 0.0
    levels = bit_levels(code, vdd)
    # KLU runs the conversion on the RC-extracted core 2.4 times faster than Sparse, to the same gain within 1e-7 dB.
    return [f".include {header}", f".include {netlist}", f".include {ROOT}/ip/blaze_rx.spice", ".options klu",
            "Vdd vdd 0 {vdd}", "Iref 0 iref 20u",
            *rf_sources(tones),
            "Rrf_p rfs_p rfb_p 50", "Rrf_n rfs_n rfb_n 50", "Cblock_p rfb_p rf_p 100p", "Cblock_n rfb_n rf_n 100p",
            f"Vlo_p los_p 0 dc 0 sin(0 {a_lo:.6g} {F_LO:g} 0 0 0)",
            f"Vlo_n los_n 0 dc 0 sin(0 {a_lo:.6g} {F_LO:g} 0 0 180)",
            "Rlo_p los_p lo_p 50", "Rlo_n los_n lo_n 50",
            "Vtune vtune_s 0 {vdd/2}", "Rtune vtune_s vtune 1k",
            *(f"V{bit} {bit}_s 0 {level:g}\nR{bit} {bit}_s {bit} 100" for bit, level in zip(BITS, levels)),
            "Vcal_en cal_en 0 0", "Vtrk_a trk_a 0 {vdd}", "Vtrk_b trk_b 0 {vdd}", "Vaz az 0 0", "Vlatch latch 0 0",
            "Ccmp cmp 0 5f", *if_loads(), INSTANCE]


def sweep_deck(header, netlist, vdd):
    # alter takes no parameter, so the bit levels go in as numbers.
    lines = ["chain_gain: LO-off tank gain of every code", *chip(header, netlist, vdd, 0, False), ".control"]
    for code in range(16):
        for bit, level in zip(BITS, bit_levels(code, vdd)):
            lines.append(f"alter v{bit} dc = {level:g}")
        lines += ["ac lin 1 1.3g 1.3g", "let gain = mag(v(xdut.tank_p) - v(xdut.tank_n)) / 0.5",
                  f'echo "code_gain {code} $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


# With the LO on, lo_quad's rail-to-rail edges set the steps. The trapezoidal rule at reltol 2e-4 took the chain's
# conversion at tt in 0.54 of the time of Gear at 1e-4, 0.01 dB apart. At 5e-4 it took 0.80 of the time of 2e-4 on
# the RC netlist at ss_hot, 0.002 dB apart ("Whole-chain bench failures", section "CI time on a machine twice as slow").
LO_ON_INTEGRATION = ".option method=trap reltol=5e-4"


def conversion_deck(header, netlist, vdd, code):
    stop = SETTLE + WINDOW
    return "\n".join([f"chain_gain: conversion at code {code}", *chip(header, netlist, vdd, code, True), LO_ON_INTEGRATION,
                      ".control",
                      f"save {' '.join(f'v({pin})' for pin in IF_PINS)}", f"tran 20p {stop:g} 0 20p",
                      "wrdata chain.txt v(if_i_p)-v(if_i_n) v(if_q_p)-v(if_q_n)", ".endc", ".end", ""])


def sweep_gains(log):
    """Tank gain of codes 0 to 15 from the sweep's log, each per volt of available amplitude."""
    found = dict(re.findall(r"(?m)^code_gain (\d+) (\S+)\s*$", log))
    if sorted(map(int, found)) != list(range(16)):
        raise MeasureError(f"the sweep gave gains for codes {sorted(map(int, found))}, not all of 0 to 15")
    try:
        gains = np.array([float(found[str(code)]) for code in range(16)])
    except ValueError as error:
        raise MeasureError(f"a gain of the sweep is not a number ({error})") from None
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("a gain of the sweep is not a positive number")
    return gains


def best_code(log):
    return int(np.argmax(sweep_gains(log)))


def conversion_gains(folder):
    """The conversion gain of the I path and of the Q path."""
    time, paths = measure.read_wrdata(folder / "chain.txt", "rr")
    stop = SETTLE + WINDOW
    available = measure.available_amplitude(-50)
    return tuple(measure.gain_db(measure.fourier_amplitude(time, path, F_IF, stop - WINDOW, stop), available)
                 for path in paths)


def main():
    try:
        header, netlist, folder = spice.environment_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code = best_code(spice.run(sweep_deck(header, netlist, vdd).replace("{vdd}", f"{vdd:g}"), folder, "sweep"))
        spice.run(conversion_deck(header, netlist, vdd, code).replace("{vdd}", f"{vdd:g}"), folder, "conversion")
        gain_i, gain_q = conversion_gains(folder)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"chain_gain: {error}", file=sys.stderr)
        return 1
    print(f"cg_db = {min(gain_i, gain_q):.6g}")
    print(f"cg_i_db = {gain_i:.6g}")
    print(f"cg_q_db = {gain_q:.6g}")
    print(f"best_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
