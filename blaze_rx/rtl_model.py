import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, model, spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
CLOCK = 50e-9
CODE_PERIOD = 3 * CLOCK
MOST_CLOCKS = 54                            # climb bound, 18 code periods
START_AT = model.CAL_START                  # cal_start rises and stays high
STOP = 3.2e-6
EDGE_SKEW = 1e-9                            # cal_en and done leave the logic on the same edge
SIGNALS = ("clk", "cal_start", "cal_en", "done", "b3", "b2", "b1", "b0")

# TYPICAL PARAMETERS
# The model bench at tt, rounded to four digits.
TYPICAL = {
    "vdd": VDD, "gm": 23.48e-3, "l_coil": 8e-9, "r_coil": 9.335,
    "c_fixed": 1.507e-12, "c_b3": 377.9e-15, "c_b2": 188.9e-15, "c_b1": 94.41e-15, "c_b0": 47.24e-15,
    "g_fixed": 101.4e-6, "g_b3": 39.33e-6, "g_b2": 19.67e-6, "g_b1": 9.860e-6, "g_b0": 4.917e-6,
    "vtune_mid": 0.6, "c_var1": -329.8e-15, "c_var2": 375.8e-15,
    "a_tone": 14.14e-3, "droop": -208.3, "vos": -0.1172e-3, "cmp_gain": 32.69,
    **{f"det_s{index}": swing for index, swing in enumerate(
        (19.87e-3, 29.80e-3, 44.70e-3, 66.56e-3, 99.34e-3, 149.0e-3, 223.5e-3, 317.9e-3))},
    **{f"det_l{index}": level for index, level in enumerate(
        (0.2299, 0.2792, 0.3533, 0.4272, 0.4924, 0.5491, 0.5995, 0.6402))},
}


@dataclass(frozen=True)
class Case:
    name: str
    start: int
    changes: dict = field(default_factory=dict)
    end: int | None = None                  # code toward which the swing rises all the way
    weak: bool = False


# CASES
CASES = (
    # typical tank, peak at code 7
    Case("from_0", 0),
    Case("from_15", 15),
    Case("from_8", 8),                      # first trial up is worse, then one step down

    # ten bank steps more of fixed capacitance, peak about three steps below code 0
    Case("beyond_0_from_15", 15, {"c_fixed": 1.98e-12}, end=0),
    Case("beyond_0_from_0", 0, {"c_fixed": 1.98e-12}, end=0),

    # eleven bank steps less, peak about three steps above code 15
    Case("beyond_15_from_0", 0, {"c_fixed": 0.99e-12}, end=15),
    Case("beyond_15_from_15", 15, {"c_fixed": 0.99e-12}, end=15),

    # Tone 23 dB under the calibration level. Every swing lies under the detector's floor (20 mV), so both holds
    # carry the same level and the comparator sees only vos and the droop of the older hold, at most two code
    # periods of it (62 uV). A fixed vos of +0.3 mV keeps cmp low. The first trial is on hold B, where a low cmp
    # means better, so the code moves one step up. The next trial is on hold A, where a low cmp means worse, so the
    # climb ends there. A vos of -0.3 mV keeps cmp high. The first trial is worse, the reversed trial is again on
    # hold B and again worse, so the climb ends on the start code. Either way done rises and the final code lies
    # within one step of the start.
    Case("weak_offset_up", 8, {"a_tone": 1e-3, "vos": 0.3e-3}, weak=True),
    Case("weak_offset_down", 8, {"a_tone": 1e-3, "vos": -0.3e-3}, weak=True),
)


# DECKS

def sweep_deck(parameters):
    """Every code by an operating point. cal_en and both track switches are held on, so det is the detector's
    level and the holds sit on it rather than float."""
    card = model.model_cards(parameters).split("\n")[1]
    lines = ["rtl_model: envelope sweep of every code", card, f"Vtune vtune 0 {VDD / 2:g}", f"Von on 0 {VDD:g}"]
    for code in range(16):
        bits = " ".join(f"c{code}{bit}" for bit in model.BITS)
        lines += [model.code_sources(code, VDD, f"c{code}"),
                  f"Nenv{code} {bits} vtune on on on cmp{code} swing{code} det{code} ha{code} hb{code} env"]
    lines += [".control", "op"]
    lines += [f'echo "level {code} $&v(swing{code}) $&v(det{code})"' for code in range(16)]
    return "\n".join(lines + [".endc", ".end", ""])


def climb_deck(folder, parameters, start, name):
    return model.envelope_climb_deck(folder, parameters, 0.0, start, VDD, SIGNALS, STOP, name)


# SWEEP AND EXPECTATION

def sweep_levels(log):
    """Swing and detector level of every code, from the sweep's log."""
    found = re.findall(r"(?m)^level (\d+) (\S+) (\S+)\s*$", log)
    codes = sorted(int(code) for code, _, _ in found)
    if codes != list(range(16)):
        raise MeasureError(f"the sweep gave codes {codes}, not each of 0 to 15 once")
    table = np.empty((16, 2))
    for code, swing, level in found:
        try:
            table[int(code)] = float(swing), float(level)
        except ValueError:
            raise MeasureError(f"code {code} of the sweep has a swing or level that is not a number") from None
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise MeasureError("the sweep did not give a positive swing and a finite level for every code")
    return table[:, 0], table[:, 1]


def decision_offset(parameters):
    """Largest offset of a decision: vos, plus the droop of a reference kept through a failed trial and its reversal."""
    return abs(parameters["vos"]) + abs(parameters["droop"]) * 2 * CODE_PERIOD


def expectation(case, swings, levels, parameters):
    """The final code that the case's own sweep calls for, or None for a weak tone.

    A case that does not set up what it is written for is an error of the bench, not a failure of the logic.
    """
    steps = np.diff(levels)
    offset = decision_offset(parameters)
    vos = abs(parameters["vos"])

    if case.weak:
        if np.max(np.abs(steps)) >= vos / 10 or offset - vos >= vos / 2:
            raise MeasureError(f"{case.name}: level steps up to {np.max(np.abs(steps)) * 1e6:.3g} uV and droop "
                               f"of {(offset - vos) * 1e6:.3g} uV are not well below vos ({vos * 1e6:.3g} uV)")
        return None

    # Every step must clear twice the decision offset, so the climb has one right answer.
    best = int(np.argmax(swings))
    if np.any(steps[:best] <= 2 * offset) or np.any(steps[best:] >= -2 * offset):
        raise MeasureError(f"{case.name}: the detector levels do not rise to code {best} and fall beyond it by more "
                           f"than {2 * offset * 1e3:.3g} mV a step")
    if case.end is not None and best != case.end:
        raise MeasureError(f"{case.name}: the swing peaks at code {best}, not at end code {case.end}")
    return best


# CLIMB SIGNALS

def read_climb(path):
    time, vectors = measure.read_wrdata(path, "r" * len(SIGNALS))
    return time, dict(zip(SIGNALS, vectors))


def edges(time, signal, rising, threshold=VDD / 2):
    """Times at which the signal crosses the threshold, upward or downward, interpolated between points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    before, after = signal[index], signal[index + 1]
    return time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])


def codes_at(time, signals, moments):
    """The bank code at each moment, or None where a bit is neither low nor high."""
    codes = []
    for moment in moments:
        levels = [float(np.interp(moment, time, signals[bit])) for bit in model.BITS]
        try:
            codes.append(int(measure.code_from_levels(levels, VDD)))
        except MeasureError:
            codes.append(None)
    return codes


def climb_clocks(accepted, finished):
    return (finished - accepted) / CLOCK


def largest_step(codes):
    """The largest change between successive codes, as (size, index of the later code); None entries are skipped."""
    known = [(index, code) for index, code in enumerate(codes) if code is not None]
    largest = (0, None)
    for (_, before), (index, after) in zip(known, known[1:]):
        if abs(after - before) > largest[0]:
            largest = (abs(after - before), index)
    return largest


def judge(time, signals, start, expected):
    """Failed checks of one climb as lines, and what was seen.

    expected is the final code, or None where the final code only has to lie within one step of the start.
    """
    seen = {"final": None, "clocks": None}
    requests = edges(time, signals["cal_start"], True)
    if len(requests) != 1:
        raise MeasureError(f"cal_start rose {len(requests)} times in the climb, not once")
    starts = edges(time, signals["cal_en"], True)
    if len(starts) != 1 or starts[0] < requests[0]:
        return [f"cal_en rose {len(starts)} times, not once after cal_start"], seen
    accepted = starts[0]
    failures = []

    # done and cal_en
    finishes = edges(time, signals["done"], True)
    finished = finishes[0] if len(finishes) == 1 and finishes[0] > accepted else None
    if finished is None:
        failures.append(f"done rose {len(finishes)} times, not once after the start at {accepted * 1e6:.3f} us")
    else:
        seen["clocks"] = climb_clocks(accepted, finished)
        if seen["clocks"] > MOST_CLOCKS + 0.25:
            failures.append(f"done rose {seen['clocks']:.1f} clocks after the start, beyond {MOST_CLOCKS}")
    ends = edges(time, signals["cal_en"], False)
    if finished is None or len(ends) != 1 or abs(ends[0] - finished) > EDGE_SKEW:
        falls = ", ".join(f"{moment * 1e6:.3f} us" for moment in ends) or "never"
        failures.append(f"cal_en fell {falls}, not once with done")

    # code through the run, sampled on falling clock edges
    moments = edges(time, signals["clk"], False)
    moments = moments[moments > requests[0]]
    codes = codes_at(time, signals, moments)
    if not codes:
        raise MeasureError("the climb holds no clock edge after cal_start")
    undefined = [moment for moment, code in zip(moments, codes) if code is None]
    if undefined:
        failures.append(f"a bank bit was neither low nor high at {len(undefined)} samples, "
                        f"first at {undefined[0] * 1e6:.3f} us")
    size, index = largest_step(codes)
    if size > 2:
        previous = next(code for code in reversed(codes[:index]) if code is not None)
        failures.append(f"code stepped from {previous} to {codes[index]} at {moments[index] * 1e6:.3f} us")

    final = seen["final"] = codes[-1]
    if expected is not None and final != expected:
        failures.append(f"final code {final}, swept best {expected}")
    if expected is None and (final is None or abs(final - start) > 1):
        failures.append(f"final code {final}, more than one step from start code {start}")
    return failures, seen


# RUN

def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/rtl/model_cases").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def prepare(folder):
    """ngspice set-up in the run folder; a missing or stale build is an error."""
    osdi, logic, source = ROOT / "build/model/blaze_rx.osdi", ROOT / "build/rtl/cal_ctrl.vvp", ROOT / "rtl/cal_ctrl.sv"
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing: run make model")
    if not logic.is_file():
        raise MeasureError(f"{logic} is missing: run make rtl")
    if logic.stat().st_mtime < source.stat().st_mtime:
        raise MeasureError(f"{logic} is older than {source}: run make rtl")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset rndseed=1\nosdi '{osdi}'\n")


def run_case(case, folder):
    parameters = {**TYPICAL, **case.changes}
    log = spice.run(sweep_deck(parameters), folder, f"{case.name}_sweep")
    swings, levels = sweep_levels(log)
    expected = expectation(case, swings, levels, parameters)
    name = f"{case.name}_climb"
    spice.run(climb_deck(folder, parameters, case.start, name), folder, name)
    time, signals = read_climb(folder / f"{name}.txt")
    failures, seen = judge(time, signals, case.start, expected)
    return expected, failures, seen


def main():
    count = 0
    try:
        folder = run_folder()
        prepare(folder)
        for case in CASES:
            expected, failures, seen = run_case(case, folder)
            for failure in failures:
                print(f"FAIL model case {case.name}: {failure}")
            count += len(failures)
            target = "within one step" if expected is None else f"swept best {expected}"
            clocks = "no done" if seen["clocks"] is None else f"done after {seen['clocks']:.0f} clocks"
            print(f"model case {case.name}: start {case.start}, final {seen['final']}, {target}, {clocks}")
    except (MeasureError, OSError) as error:
        print(f"rtl_model: {error}", file=sys.stderr)
        return 1
    print(f"model_failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
