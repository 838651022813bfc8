"""Command bench model: block simulations at the corner, the Verilog-A model's parameters, then the model's runs.

Figures, every one from the model (model/blaze_rx.va) with parameters from this run's block simulations:
gap_db (calibration from every start code with the coils at -5, 0 and +5 %), and at the corners iip3_dbm,
image_rejection_db and cg_err_db (model against the transistors at the same corner and code, the worse path). The
transistor figures that the model uses are printed beside them with the prefix tr_. At tt the whole chain on
transistors also takes the two tones, for iip3_tr_dbm and iip3_err_db (its difference from the model's iip3_dbm).

A mismatch sample (SIGNOFF_SEED set) simulates again only what mismatch moves in the calibration: the tank
response of every code, the detector's transfer and the comparator's decisions in the climb's own sequence. The
third-order terms and the mixer's gain are not simulated there, since they do not enter the calibration.
"""

import json
import math
import os
import queue
import re
import sys
import threading
from pathlib import Path

import numpy as np

from . import chain, fit, measure, post, quadrature, spice
from .chain import BITS, bit_levels
from .measure import MeasureError
from .post import F_IF, F_LO, F_RF, first_rise, quadrature_figures

ROOT = Path(__file__).resolve().parent.parent
CODE_PERIOD = 150e-9
CAL_START = 210e-9                          # cal_start rises in the climb decks
CLIMB_SIGNALS = ("done", "b3", "b2", "b1", "b0", "swing")
COIL_SHIFTS = (-0.05, 0.0, 0.05)
LD = 4e-9                                   # load coil a side, as in ip/blaze_rx.spice
LO_SWITCH = 0.1                             # quad commutation width, the switches' overdrive
IF_LOAD = (1360.0, 0.28e-12)                # differential: two 680 ohm loads, 0.5 pF pins with routing and drains
TANK_FREQUENCIES = tuple(1.28e9 + 10e6 * step for step in range(7))
DETECTOR_SWINGS = (0.02, 0.03, 0.045, 0.067, 0.1, 0.15, 0.225, 0.32)
DETECTOR_STEP = 60e-9
# The tank's products are read from ngspice's time points by linear interpolation. Its error, which follows the
# beat through the step sizes, sits near -55 dBc at 14 ps steps, so the tones are strong enough to put the
# products 20 dB above it and still 15 dB below the LNA's intercept.
TWO_TONE_LNA_DBM = -20.0
MIXER_SINGLE, MIXER_TWO = 0.02, 0.06        # tank-level amplitudes for gain and for intermodulation
MIXER_CLIPPING = (0.3, 0.6)                 # tank-level amplitudes up to the quad's clipping
QUADRATURE_CELLS = ("bias", "mixer", "lo_quad")
QUADRATURE_WINDOW = (post.SETTLE, post.SETTLE + post.WINDOW)
# The mixer's common-mode loop follows a 1 MHz beat but not a 20 MHz one, which moves the third-order products, so
# the cubic term is taken with the chain's own spacing over a 1 us window.
MIXER_TWO_TONE_STOP = 1.2e-6
IIP3_LEVELS_DBM = (-40.0, -34.0)
CAL_TONE_DBM = -30.0
TWO_TONES = (1.300e9, 1.301e9)
IF_TONES, IF_PRODUCTS = (140e6, 141e6), (139e6, 142e6)
TWO_TONE_SETTLE, TWO_TONE_WINDOW = 0.2e-6, 1e-6
TRANSISTOR_TONE_DBM = -41.0
TRANSISTOR_TWO_TONE_CORNERS = ("tt",)


# BLOCK SIMULATIONS

def sensed_top(text):
    """ip/blaze_rx.spice's top level with the LNA's drains joined to the tank through zero-volt sources.

    The copy lets the tank deck read the drain current of every code, which fit.drain_source splits into the
    LNA's source current and its drain admittance. It fails if the LNA's instance line is not found as expected.
    """
    match = re.search(r"(?ms)^\.subckt blaze_rx .*?^\.ends blaze_rx", text)
    if not match:
        raise MeasureError("ip/blaze_rx.spice holds no subcircuit blaze_rx")
    body = match[0]
    joined = re.compile(r"(?m)^(xlna vdd vss g_p g_n s_p s_n) tank_p tank_n (tank_p tank_n .*lna_core)$")
    if len(joined.findall(body)) != 1:
        raise MeasureError("the LNA's instance line in ip/blaze_rx.spice is not the expected one")
    body = joined.sub(r"\1 d_p d_n \2\nVsense_p d_p tank_p 0\nVsense_n d_n tank_n 0", body)
    return body.replace(".subckt blaze_rx ", ".subckt blaze_rx_sensed ", 1).replace(".ends blaze_rx", ".ends blaze_rx_sensed")


def tank_deck(header, netlist, vdd):
    """AC response of every code at four frequencies near the tone, and of code 8 at three vtune levels."""
    sensed = sensed_top((ROOT / "ip/blaze_rx.spice").read_text())
    lines = ["model: tank response of every code", *chain.chip(header, netlist, vdd, 0, False), sensed]
    lines = [line.replace(" blaze_rx", " blaze_rx_sensed") if line.startswith("xdut ") else line for line in lines]
    lines.append(".control")
    points = ["vdd/2"] * 16 + ["0", "vdd"]
    codes = list(range(16)) + [8, 8]
    for index, (code, tune) in enumerate(zip(codes, points)):
        for bit, level in zip(BITS, bit_levels(code, vdd)):
            lines.append(f"alter v{bit} dc = {level:g}")
        tune_level = {"vdd/2": vdd / 2, "0": 0.0, "vdd": vdd}[tune]
        lines += [f"alter vtune dc = {tune_level:g}",
                  f"ac lin {len(TANK_FREQUENCIES)} {TANK_FREQUENCIES[0]:g} {TANK_FREQUENCIES[-1]:g}",
                  "let vt = v(xdut.tank_p) - v(xdut.tank_n)",
                  "let it = (i(v.xdut.vsense_p) - i(v.xdut.vsense_n)) / 2",
                  f"wrdata tank{index}.txt vt it"]
    return "\n".join(lines + [".endc", ".end", ""])


def tank_response(folder):
    """Per code and vtune point: shunt conductance and capacitance at 1.3 GHz; the gain at each frequency.

    Returns the shunts, the gains, the source current per volt of available amplitude and the drain split's
    largest residual.
    """
    inductance, resistance = fit.coil(LD)
    at, drive = TANK_FREQUENCIES.index(F_RF), 0.5
    voltages, currents, gains = [], [], []
    for index in range(18):
        frequency, (voltage, current) = measure.read_wrdata(folder / f"tank{index}.txt", "cc")
        if not np.allclose(frequency, TANK_FREQUENCIES, rtol=1e-6, atol=0):
            raise MeasureError(f"tank{index}.txt does not hold the frequencies {TANK_FREQUENCIES}")
        voltages.append(voltage[at])
        currents.append(current[at])
        gains.append(np.abs(voltage) / drive)
    source, admittance, residual = fit.drain_source(voltages[:16], currents[:16])
    shunts = [fit.tank_shunt(F_RF, voltage, source, inductance, resistance) for voltage in voltages]
    return shunts, np.array(gains), abs(source) / drive, residual


def detector_deck(header, netlist, vdd, swings=DETECTOR_SWINGS):
    """The detector alone, tracking on hold A through a staircase of tank swings, each held 60 ns."""
    steps = []
    for index, amplitude in enumerate(swings):
        start = (index + 1) * DETECTOR_STEP
        steps.append(f"{start:g} {amplitude:g} {start + DETECTOR_STEP - 1e-12:g} {amplitude:g}")
    stop = (len(swings) + 1) * DETECTOR_STEP
    staircase = f"pwl(time, 0, 0, {DETECTOR_STEP - 1e-12:g}, 0, " + ", ".join(s.replace(" ", ", ") for s in steps) + ")"
    return f"""model: detector transfer
.include {header}
.include {netlist}
Vdd vdd 0 {vdd:g}
Iib ib 0 pwl(0 0 10n 0 10.1n 20u)
Ven en_s 0 pwl(0 0 10n 0 10.1n {vdd:g})
Vta ta_s 0 pwl(0 0 20n 0 20.1n {vdd:g})
Ren en_s cal_en 200
Rta ta_s trk_a 200
Rtb trk_b 0 200
* Steps fall on zero crossings: 60 ns is 78 periods of the tone.
Brfp rfp 0 V = {vdd:g} + 0.5 * {staircase} * sin(2 * pi * {F_RF:g} * time)
Brfn rfn 0 V = {vdd:g} - 0.5 * {staircase} * sin(2 * pi * {F_RF:g} * time)
Rrfp rfp in_p 150
Rrfn rfn in_n 150
Ctkp in_p 0 50f
Ctkn in_n 0 50f
xdet vdd 0 cal_en in_p in_n trk_a trk_b hold_a hold_b ib detector
Ccmpa hold_a 0 10f
Ccmpb hold_b 0 10f
.control
save v(in_p) v(in_n) v(hold_a)
tran 10p {stop:g} 0 10p
wrdata detector.txt v(in_p)-v(in_n) v(hold_a)
.endc
.end
"""


def detector_levels(folder, steps=len(DETECTOR_SWINGS)):
    """Each step's swing (Fourier amplitude over its last 50 ns) and hold level (mean of its last 10 ns)."""
    time, (swing, hold) = measure.read_wrdata(folder / "detector.txt", "rr")
    swings, levels = [], []
    for index in range(steps):
        end = (index + 2) * DETECTOR_STEP
        swings.append(measure.fourier_amplitude(time, swing, F_RF, end - 50e-9, end))
        window = (time >= end - 10e-9) & (time <= end)
        if window.sum() < 3:
            raise MeasureError(f"detector.txt has too few points before {end:g} s")
        levels.append(float(np.mean(hold[window])))
    return np.array(swings), np.array(levels)


def comparator_deck(header, netlist, level):
    """bench/comparator_climb.spice on this run's cells at a detector level, with the preamp gain read at the
    first decision."""
    text = (ROOT / "bench/comparator_climb.spice").read_text()
    if text.count("\n.endc") != 1:
        raise MeasureError("bench/comparator_climb.spice is not laid out as expected")
    gain = """
* PREAMP GAIN
* The last run holds a 5 mV rise on B at the first decision, read at the latch inputs just before the strobe.
meas tran lat_p find v(xcmp.lp) at=434n
meas tran lat_n find v(xcmp.ln) at=434n
let cmp_gain = abs(lat_p - lat_n) / abs(5e-3 - first / 1000)
echo cmp_gain = $&cmp_gain
.endc"""
    deck = spice.with_param(spice.on_cells(text, header, netlist, "comparator"), "level", level)
    return deck.replace("\n.endc", gain)


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def lna_two_tone_deck(header, netlist, vdd, code):
    amplitude = measure.available_amplitude(TWO_TONE_LNA_DBM)
    tones = [(amplitude, 1.30e9), (amplitude, 1.32e9)]
    stop = chain.SETTLE + chain.WINDOW
    return "\n".join([f"model: LNA two tones at code {code}", *chain.chip(header, netlist, vdd, code, False, tones),
                      ".control", "save v(xdut.tank_p) v(xdut.tank_n)", f"tran 20p {stop:g} 0 20p",
                      "wrdata lna_two_tone.txt v(xdut.tank_p)-v(xdut.tank_n)", ".endc", ".end", ""])


def lna_cubic(folder, gains):
    """The LNA's input-referred cubic term from the tank's tones, with the tank's own response divided out."""
    time, (tank,) = measure.read_wrdata(folder / "lna_two_tone.txt", "r")
    stop = chain.SETTLE + chain.WINDOW
    amplitude = {f: measure.fourier_amplitude(time, tank, f, stop - chain.WINDOW, stop) for f in TANK_FREQUENCIES[::2]}
    gain = dict(zip(TANK_FREQUENCIES, gains))
    terms = [fit.cubic_term(measure.available_amplitude(TWO_TONE_LNA_DBM), amplitude[f_fund], amplitude[f_im],
                            gain[f_fund], gain[f_im]) for f_fund, f_im in ((1.30e9, 1.28e9), (1.32e9, 1.34e9))]
    return float(np.mean(terms))


def transistor_two_tone_deck(header, netlist, vdd, code):
    """The whole chain on transistors, LO on, at a code, with the model's two tones at TRANSISTOR_TONE_DBM, read on
    the I path.

    The steps are 10 ps. At 20 ps the integration error put the IIP3 0.9 dB low at -47 dBm a tone, 0.27 dB low at
    -41 and 0.7 dB high at -35, and bent the products' slope to 2.7 to 2.8.
    The run keeps Gear at reltol 1e-4. The trapezoidal rule at reltol 2e-4, which the chain's conversion uses, put
    this IIP3 at -8.20 dBm at tt against -9.50 dBm, while the mixer's own two-tone moved by only 0.06 dB.
    """
    amplitude = measure.available_amplitude(TRANSISTOR_TONE_DBM)
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    return "\n".join([f"model: transistor two tones at code {code}",
                      *chain.chip(header, netlist, vdd, code, True, [(amplitude, f) for f in TWO_TONES]),
                      ".control", "save v(if_i_p) v(if_i_n)", f"tran 10p {stop:g} 0 10p",
                      "wrdata transistor_two_tone.txt v(if_i_p)-v(if_i_n)", ".endc", ".end", ""])


def transistor_iip3(folder):
    """The transistors' IIP3 from the IF tones and products of the chain's two-tone run."""
    time, (intermediate,) = measure.read_wrdata(folder / "transistor_two_tone.txt", "r")
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    fundamental, product = tone_pair(time, intermediate, IF_TONES, IF_PRODUCTS, TWO_TONE_SETTLE, stop)
    return fit.iip3_dbm(TRANSISTOR_TONE_DBM, fundamental, product)


def quadrature_deck(header, netlist, amplitude, second, name, text=None, second_frequency=None, stop=None):
    """bench/quadrature.spice on this run's cells at the tank-level amplitudes of its two tones, writing NAME.txt.

    second_frequency moves the second tone from the deck's 1.32 GHz, and stop lengthens the transient.
    """
    text = (ROOT / "bench/quadrature.spice").read_text() if text is None else text
    text = spice.on_cells(text, header, netlist, QUADRATURE_CELLS)
    if len(re.findall(r"(?m)^wrdata quadrature\.txt ", text)) != 1:
        raise MeasureError("bench/quadrature.spice does not write quadrature.txt exactly once")
    text = re.sub(r"(?m)^wrdata quadrature\.txt ", f"wrdata {name}.txt ", text)
    if stop is not None:
        transient = re.compile(r"(?m)^tran 10p 250n 0 10p$")
        if len(transient.findall(text)) != 1:
            raise MeasureError("bench/quadrature.spice does not hold its transient line 'tran 10p 250n 0 10p' once")
        text = transient.sub(f"tran 10p {stop:g} 0 10p", text)
    if second_frequency is not None:
        text = spice.with_param(text, "ftwo", second_frequency)
    return spice.with_param(spice.with_param(text, "arf", amplitude), "atwo", second)


def quadrature_tones(path, frequencies_in, frequencies_if, window=QUADRATURE_WINDOW):
    """Tank tones, and the I path's IF tones, of one quadrature run over its window."""
    time, (tank, in_phase, _) = measure.read_wrdata(path, "rrr")
    start, stop = window
    return ([measure.fourier_amplitude(time, tank, f, start, stop) for f in frequencies_in],
            [measure.fourier_amplitude(time, in_phase, f, start, stop) for f in frequencies_if])


def run_all(decks, folder, width):
    """Run named decks, at most width at a time, each started as a slot frees, and return their logs by name.

    The first failed run ends the others and raises its error.
    """
    logs, waiting, running, finished = {}, list(decks.items()), {}, queue.Queue()

    def collect(started):
        try:
            finished.put((started, spice.finish(started), None))
        except Exception as error:  # any failure reaches the caller, so that no run waits on a lost result
            finished.put((started, None, error))

    try:
        while waiting or running:
            while waiting and len(running) < width:
                name, deck = waiting.pop(0)
                running[name] = spice.start(deck, folder, name)
                threading.Thread(target=collect, args=(running[name],), daemon=True).start()
            started, log, error = finished.get()
            del running[started[2]]
            if error:
                raise error
            logs[started[2]] = log
    finally:
        for process, _, _ in running.values():
            if process.poll() is None:
                process.kill()
    return logs


def mixer_decks(header, netlist):
    """The quadrature bench's runs that give the mixer's parameters, by name."""
    decks = {"quadrature_two_tone": quadrature_deck(header, netlist, MIXER_TWO, MIXER_TWO, "quadrature_two_tone",
                                                    second_frequency=TWO_TONES[1], stop=MIXER_TWO_TONE_STOP)}
    for index, amplitude in enumerate(MIXER_CLIPPING):
        decks[f"quadrature_clip{index}"] = quadrature_deck(header, netlist, amplitude, 0.0, f"quadrature_clip{index}")
    decks["quadrature_small"] = quadrature_deck(header, netlist, MIXER_SINGLE, 0.0, "quadrature_small")
    return decks


def mixer_parameters(folder):
    """The mixer's parameters and the transistors' I/Q figures from the runs of mixer_decks.

    The gain and the I/Q errors come from the small tone, the cubic term from two tones, and the clipping level
    from single tones up to the quad's clipping, each on the I path.
    """
    small = quadrature_figures(folder / "quadrature_small.txt")
    clipping = [quadrature_figures(folder / f"quadrature_clip{index}.txt") for index in range(len(MIXER_CLIPPING))]
    tanks, ifs = quadrature_tones(folder / "quadrature_two_tone.txt", TWO_TONES, (*IF_TONES, *IF_PRODUCTS),
                                  (TWO_TONE_SETTLE, MIXER_TWO_TONE_STOP))
    r_if, c_if = IF_LOAD
    load = {f: fit.rc_gain(r_if, c_if, f) for f in (*IF_TONES, *IF_PRODUCTS)}
    # products at 139 and 142 MHz against the tones at 140 and 141 MHz
    ratio = float(np.mean([(ifs[2] / load[IF_PRODUCTS[0]]) / (ifs[0] / load[IF_TONES[0]]),
                           (ifs[3] / load[IF_PRODUCTS[1]]) / (ifs[1] / load[IF_TONES[1]])]))
    amplitudes = [small["tank"], *(run["tank"] for run in clipping)]
    gains = [small["gain_i"], *(run["gain_i"] for run in clipping)]
    v_clip, mix_k3, misfit = fit.mixer_clipping(amplitudes, gains, float(np.mean(tanks)), ratio)

    c1 = fit.commutation_fundamental(measure.available_amplitude(0), LO_SWITCH)
    gm = small["gain_i"] / (load[140e6] * c1 / 2) / fit.single_tone_gain(small["tank"], v_clip, mix_k3)
    parameters = {"mix_gm": gm, "mix_k3": mix_k3, "mix_clip": gm * v_clip, "lo_switch": LO_SWITCH,
                  "r_if": r_if, "c_if": c_if, "iq_ratio": small["ratio"], "iq_phase_deg": small["phase_error_deg"]}
    checks = {"mixer_clip_mv": v_clip * 1e3, "mixer_clip_ma": gm * v_clip * 1e3, "mixer_clip_misfit_db": misfit,
              "mixer_compression_db": 20 * math.log10(gains[-1] / gains[0]),
              "tr_gain_i_db": 20 * math.log10(small["gain_i"]), "tr_gain_q_db": 20 * math.log10(small["gain_q"]),
              "tr_gain_error_db": quadrature.gain_error_db(small["ratio"]),
              "tr_phase_error_deg": small["phase_error_deg"],
              "tr_image_rejection_db": quadrature.image_rejection_db(small["ratio"], small["phase_error_deg"])}
    return parameters, checks, small["gain_i"]


# MODEL

def tone_pair(time, signal, fundamentals, products, start, stop):
    """Mean amplitude of the two fundamentals and of the two third-order products over a window."""
    amplitude = [measure.fourier_amplitude(time, signal, f, start, stop) for f in (*fundamentals, *products)]
    return float(np.mean(amplitude[:2])), float(np.mean(amplitude[2:]))


def model_cards(parameters, coil_shift=0.0):
    tank = {key: parameters[key] for key in ("vdd", "gm", "l_coil", "r_coil", "c_fixed", "c_b3", "c_b2", "c_b1",
                                             "c_b0", "g_fixed", "g_b3", "g_b2", "g_b1", "g_b0", "vtune_mid",
                                             "c_var1", "c_var2")}
    tank["coil_shift"] = coil_shift
    text = " ".join(f"{key}={value:.9g}" for key, value in tank.items())
    detector = [f"det_{kind}{index}" for kind in "sl" for index in range(len(DETECTOR_SWINGS))]
    envelope = " ".join(f"{key}={parameters[key]:.9g}" for key in ("a_tone", *detector,
                                                                   "droop", "vos", "cmp_gain"))
    lna = f"k3={parameters['lna_k3']:.9g}" if "lna_k3" in parameters else ""
    mixer = {key: parameters[name] for key, name in (
        ("gm", "mix_gm"), ("k3", "mix_k3"), ("i_clip", "mix_clip"), ("v_switch", "lo_switch"), ("r_load", "r_if"),
        ("c_load", "c_if")) if name in parameters}
    # The Q path carries the quadrature bench's gain ratio on its current, and its phase error on its LO.
    mixer_q = dict(mixer)
    for key in ("gm", "i_clip"):
        if key in mixer_q:
            mixer_q[key] *= parameters.get("iq_ratio", 1.0)
    cards = [" ".join(f"{key}={value:.9g}" for key, value in card.items()) for card in (mixer, mixer_q)]
    return (f".model lna lna_tank {text} {lna}\n"
            f".model env cal_envelope {text} {envelope}\n"
            f".model mix mixer_core {cards[0]}\n"
            f".model mixq mixer_core {cards[1]}\n")


def code_sources(code, vdd, prefix=""):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {level:g}" for bit, level in zip(BITS, bit_levels(code, vdd)))


def carrier_deck(parameters, code, vdd, tones, stop, name):
    """The carrier view: a 100 ohm source into the LNA and tank, and both mixers with their LOs and IF loads.

    Q lags I by 90 degrees for a tone above the LO, so its LO leads by 90 degrees and the phase error.
    """
    sources, node = [], "src"
    for index, (amplitude, frequency) in enumerate(tones):
        bottom = f"src{index + 1}" if index + 1 < len(tones) else "0"
        sources.append(f"Vrf{index} {node} {bottom} dc 0 sin(0 {2 * amplitude:.9g} {frequency:.10g})")
        node = bottom
    a_lo, lead = measure.available_amplitude(0), 90 + parameters.get("iq_phase_deg", 0.0)
    return "\n".join([f"model: carrier view, {name}", model_cards(parameters), *sources, "Rsrc src in 100",
                      code_sources(code, vdd), f"Vtune vtune 0 {vdd / 2:g}",
                      f"Vlo_i lo_i 0 dc 0 sin(0 {a_lo:.6g} {F_LO:g} 0 0 0)",
                      f"Vlo_q lo_q 0 dc 0 sin(0 {a_lo:.6g} {F_LO:g} 0 0 {lead:.6g})",
                      "Nlna in tank b3 b2 b1 b0 vtune lna", "Nmix_i tank lo_i if_i mix", "Nmix_q tank lo_q if_q mixq",
                      ".control", "save v(if_i) v(if_q) v(tank)", f"tran 20p {stop:g} 0 20p",
                      f"wrdata {name}.txt v(if_i) v(if_q) v(tank)", ".endc", ".end", ""])


def envelope_climb_deck(folder, parameters, coil_shift, start_code, vdd, signals=CLIMB_SIGNALS, stop=3.2e-6,
                        name="climb"):
    """cal_ctrl in d_cosim against the envelope view, cal_start rising at CAL_START; writes NAME.txt of the signals."""
    glue = spice.linked_cosim((ROOT / "bench/cal_ctrl_cosim.spice").read_text(), ROOT, folder)
    logic = re.search(r"(?m)^\.model cal_ctrl_vvp .*$", glue)
    if not logic:
        raise MeasureError("bench/cal_ctrl_cosim.spice holds no .model cal_ctrl_vvp line")
    vectors = " ".join(f"v({signal})" for signal in signals)
    return f"""model: envelope climb from code {start_code}, coils {100 * coil_shift:+g} %
{model_cards(parameters, coil_shift)}
Vclk clk 0 pulse(0 {vdd:g} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd:g})
Vstart cal_start 0 pwl(0 0 {CAL_START:g} 0 {CAL_START + 0.1e-9:g} {vdd:g})
{code_sources(start_code, vdd, "s")}
Vtune vtune 0 {vdd / 2:g}
* The comparator is continuous: a single threshold at half the supply samples it.
Ain [clk rst_n cal_start sb3 sb2 sb1 sb0 cmp] [dclk drst dstart dsc3 dsc2 dsc1 dsc0 dcmp] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
Alogic [dclk drst dstart dsc3 dsc2 dsc1 dsc0 dcmp] [db3 db2 db1 db0 dcal_en dtrk_a dtrk_b daz dlatch ddone] cal_ctrl_vvp
{logic[0]}
Aout [db3 db2 db1 db0 dcal_en dtrk_a dtrk_b daz dlatch ddone] [b3 b2 b1 b0 cal_en trk_a trk_b az latch done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p
Nenv b3 b2 b1 b0 vtune cal_en trk_a trk_b cmp swing det hold_a hold_b env
.control
save {vectors}
tran 0.2n {stop:g} 0 0.5n
wrdata {name}.txt {vectors}
.endc
.end
"""


def envelope_sweep_deck(parameters, vdd):
    """Every code at every coil value, in one operating point: the swing node is the tank swing at the tone."""
    lines = ["model: envelope sweep of every code"]
    for shift_index, shift in enumerate(COIL_SHIFTS):
        lines.append(model_cards(parameters, shift).replace("env cal_envelope", f"env{shift_index} cal_envelope")
                     .split("\n")[1])
    lines += [f"Vtune vtune 0 {vdd / 2:g}", "Voff off 0 0"]
    for code in range(16):
        lines.append(code_sources(code, vdd, f"c{code}"))
        for shift_index in range(len(COIL_SHIFTS)):
            tag = f"{shift_index}_{code}"
            bits = " ".join(f"c{code}{bit}" for bit in BITS)
            lines.append(f"Nenv{tag} {bits} vtune off off off cmp{tag} swing{tag} det{tag} ha{tag} hb{tag} env{shift_index}")
    lines += [".control", "op"]
    lines += [f'echo "swing {s} {c} $&v(swing{s}_{c})"' for s in range(len(COIL_SHIFTS)) for c in range(16)]
    return "\n".join(lines + [".endc", ".end", ""])


def sweep_swings(log):
    found = re.findall(r"(?m)^swing (\d) (\d+) (\S+)\s*$", log)
    table = np.full((len(COIL_SHIFTS), 16), np.nan)
    for shift, code, value in found:
        try:
            table[int(shift), int(code)] = float(value)
        except ValueError:
            raise MeasureError(f"swing {value} is not a number") from None
    if len(found) != table.size or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("the envelope sweep did not give a positive swing for every code and coil value")
    return table


def climb_code(path, vdd):
    """The code that a climb ends on; a climb that never raises done is an error."""
    time, (done, *bits, _) = measure.read_wrdata(path, "rrrrrr")
    first_rise(time, done, vdd / 2)
    return int(measure.code_from_levels([bit[-1] for bit in bits], vdd))


def worst_gap(swings, found):
    """The largest gap over every (coil, start code) climb, with where it was found."""
    worst = (-1.0, None)
    for (shift, start), code in found.items():
        gap = measure.gap_db(20 * np.log10(swings[shift]), code)
        if gap > worst[0]:
            worst = (gap, (shift, start, code))
    if worst[1] is None:
        raise MeasureError("no climb to judge")
    return worst


# PARAMETERS

def best_code(gains):
    """The code of the largest tank gain at the tone, from tank_response's gains."""
    return int(np.argmax(gains[:16, TANK_FREQUENCIES.index(F_RF)]))


def calibration_parameters(folder, header, netlist, vdd, tank):
    """Tank, detector and comparator parameters: everything that the envelope view needs.

    tank is tank_response's result. The comparator runs at the tuned detector level: the law's level at the
    swing that the calibration tone gives at the best code.
    """
    shunts, gains, transconductance, drain_residual = tank
    inductance, resistance = fit.coil(LD)
    g_fixed, g_bits, _ = fit.bank_weights([g for g, _ in shunts[:16]])
    c_fixed, c_bits, c_residual = fit.bank_weights([c for _, c in shunts[:16]])
    c_var1, c_var2 = fit.varactor([0.0, vdd / 2, vdd], [shunts[16][1], shunts[8][1], shunts[17][1]], vdd / 2)

    spice.run(detector_deck(header, netlist, vdd), folder, "detector")
    swings, levels = detector_levels(folder)
    law_swings, law_levels = fit.detector_law(swings, levels)
    a_tone = measure.available_amplitude(CAL_TONE_DBM)
    tuned_swing = gains[best_code(gains), TANK_FREQUENCIES.index(F_RF)] * a_tone
    level = fit.detector_level(law_swings, law_levels, tuned_swing)

    log = spice.run(comparator_deck(header, netlist, level), folder, "comparator")
    first, second = figure(log, "first_offset_mv") * 1e-3, figure(log, "second_offset_mv") * 1e-3
    vos, droop = fit.decision_offsets(first, second, CODE_PERIOD)

    parameters = {"vdd": vdd, "gm": transconductance, "l_coil": inductance, "r_coil": resistance,
                  "c_fixed": c_fixed, **dict(zip(("c_b3", "c_b2", "c_b1", "c_b0"), c_bits)),
                  "g_fixed": g_fixed, **dict(zip(("g_b3", "g_b2", "g_b1", "g_b0"), g_bits)),
                  "vtune_mid": vdd / 2, "c_var1": c_var1, "c_var2": c_var2,
                  "a_tone": a_tone,
                  **{f"det_s{index}": value for index, value in enumerate(law_swings)},
                  **{f"det_l{index}": value for index, value in enumerate(law_levels)}, "droop": droop, "vos": vos, "cmp_gain": figure(log, "cmp_gain")}
    checks = {"bank_residual_ff": c_residual * 1e15, "detector_least_step_mv": float(np.min(np.diff(levels))) * 1e3,
              "drain_residual": drain_residual, "tuned_swing_mv": tuned_swing * 1e3, "cmp_level_v": level,
              "first_offset_mv": first * 1e3, "second_offset_mv": second * 1e3}
    return parameters, checks, gains


def calibration_gap(folder, parameters, vdd):
    log = spice.run(envelope_sweep_deck(parameters, vdd), folder, "sweep")
    swings = sweep_swings(log)
    low, high = parameters["det_s0"], parameters[f"det_s{len(DETECTOR_SWINGS) - 1}"]
    if swings.min() < low or swings.max() > high:
        raise MeasureError(f"tank swings of {swings.min():.3g} to {swings.max():.3g} V leave the detector's measured "
                           f"range of {low:.3g} to {high:.3g} V")
    found = {}
    for shift_index, shift in enumerate(COIL_SHIFTS):
        for start in range(16):
            spice.run(envelope_climb_deck(folder, parameters, shift, start, vdd), folder, "climb")
            found[shift_index, start] = climb_code(folder / "climb.txt", vdd)
    return worst_gap(swings, found), swings, found


def model_errors(model_db, transistor_db):
    """The larger magnitude of the model's difference from the transistors over the I and Q paths."""
    if len(model_db) != 2 or len(transistor_db) != 2:
        raise MeasureError("the gain comparison needs an I and a Q gain from each side")
    errors = [abs(model - transistor) for model, transistor in zip(model_db, transistor_db)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a conversion gain is not finite")
    return max(errors)


def carrier_figures(folder, header, netlist, vdd, parameters, gains, width=1):
    """LNA and mixer terms, the transistors' conversion gain, the model's conversion gain, image rejection and IIP3.

    The transistor runs (the LNA's two tones, the mixer's four and the chain's conversion) need only the best code,
    so they run side by side, at most width at a time.
    """
    code = best_code(gains)
    # roughly the longest first, so that the last ones to start are short
    run_all({"conversion": chain.conversion_deck(header, netlist, vdd, code).replace("{vdd}", f"{vdd:g}"),
             **mixer_decks(header, netlist), "lna_two_tone": lna_two_tone_deck(header, netlist, vdd, code)},
            folder, width)
    parameters["lna_k3"] = lna_cubic(folder, gains[code])
    mixer, checks, mixer_gain = mixer_parameters(folder)
    parameters.update(mixer)
    transistor_db = chain.conversion_gains(folder)

    a_op = measure.available_amplitude(-50)
    stop = chain.SETTLE + chain.WINDOW
    spice.run(carrier_deck(parameters, code, vdd, [(a_op, F_RF)], stop, "carrier"), folder, "carrier")
    time, (in_phase, quadrature_path, _) = measure.read_wrdata(folder / "carrier.txt", "rrr")
    start = stop - chain.WINDOW
    model_db = tuple(measure.gain_db(measure.fourier_amplitude(time, path, F_IF, start, stop), a_op)
                     for path in (in_phase, quadrature_path))
    ratio, phase_error = quadrature.iq_errors(time, in_phase, quadrature_path, F_IF, start, stop)

    products = {}
    for level in IIP3_LEVELS_DBM:
        amplitude = measure.available_amplitude(level)
        name = f"two_tone_{-level:g}dbm"
        stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
        spice.run(carrier_deck(parameters, code, vdd, [(amplitude, f) for f in TWO_TONES], stop, name), folder, name)
        time, (intermediate, _, _) = measure.read_wrdata(folder / f"{name}.txt", "rrr")
        products[level] = tone_pair(time, intermediate, IF_TONES, IF_PRODUCTS, TWO_TONE_SETTLE, stop)
    low, high = IIP3_LEVELS_DBM
    im3_slope = fit.slope(low, products[low][1], high, products[high][1])
    iip3 = fit.iip3_dbm(low, *products[low])
    return {"code": int(code), "transistor_db": transistor_db, "model_db": model_db, "iip3_dbm": iip3,
            "im3_slope": im3_slope, "mixer_gain_db": 20 * math.log10(mixer_gain),
            "gain_error_db": quadrature.gain_error_db(ratio), "phase_error_deg": phase_error,
            "image_rejection_db": quadrature.image_rejection_db(ratio, phase_error), "checks": checks}


def main():
    two_tone = None
    try:
        header, netlist, folder = spice.environment_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        sample = os.environ.get("SIGNOFF_SEED", "") != ""
        spice.run(tank_deck(header, netlist, vdd), folder, "tank")
        tank = tank_response(folder)
        gains = tank[1]

        # The chain's own two-tone run is the longest, so it starts first and runs beside the block runs.
        if not sample and os.environ["SIGNOFF_CORNER"] in TRANSISTOR_TWO_TONE_CORNERS:
            deck = transistor_two_tone_deck(header, netlist, vdd, best_code(gains))
            two_tone = spice.start(deck, folder, "transistor_two_tone")

        parameters, checks, gains = calibration_parameters(folder, header, netlist, vdd, tank)
        (gap, (shift, start, code)), swings, found = calibration_gap(folder, parameters, vdd)
        # Three runs at a time, as at tt with the two-tone beside two: the model's run in the faults ends sooner, and
        # beside the other benches it takes one core more than at two.
        width = 2 if two_tone else 3
        carrier = None if sample else carrier_figures(folder, header, netlist, vdd, parameters, gains, width)
        if two_tone:
            spice.finish(two_tone)
            carrier["iip3_tr_dbm"] = transistor_iip3(folder)
        tank_db = 20 * np.log10(gains[:16, TANK_FREQUENCIES.index(F_RF)])
        record = {"parameters": parameters, "checks": checks, "coil_shifts": COIL_SHIFTS,
                  "swings_v": swings.tolist(), "found": {f"{s} {c}": k for (s, c), k in found.items()},
                  "transistor_tank_gain_db": tank_db.tolist(), "carrier": carrier}
        if carrier:
            # conversion gain of every code at nominal coils: the model's tank gain and the mixer block's gain
            model_tank_db = 20 * np.log10(swings[COIL_SHIFTS.index(0.0)] / parameters["a_tone"])
            record["model_cg_by_code_db"] = (model_tank_db + carrier["mixer_gain_db"]).tolist()
        (folder / "model.json").write_text(json.dumps(record, indent=1))
        figures = {"gap_db": gap, "gap_coil_pct": 100 * COIL_SHIFTS[shift], "gap_start_code": start,
                   "gap_found_code": code, **checks, "vos_mv": parameters["vos"] * 1e3}
        if carrier:
            lna_iip3 = fit.intercept_amplitude(parameters["lna_k3"]) / measure.available_amplitude(0)
            figures.update({"iip3_dbm": carrier["iip3_dbm"], "im3_slope": carrier["im3_slope"],
                            "cg_err_db": model_errors(carrier["model_db"], carrier["transistor_db"]),
                            "cg_model_db": min(carrier["model_db"]), "cg_transistor_db": min(carrier["transistor_db"]),
                            "cg_model_i_db": carrier["model_db"][0], "cg_model_q_db": carrier["model_db"][1],
                            "cg_transistor_i_db": carrier["transistor_db"][0],
                            "cg_transistor_q_db": carrier["transistor_db"][1],
                            "gain_error_db": carrier["gain_error_db"], "phase_error_deg": carrier["phase_error_deg"],
                            "image_rejection_db": carrier["image_rejection_db"],
                            "cg_code": carrier["code"], "mixer_gain_db": carrier["mixer_gain_db"],
                            "lna_iip3_dbm": 20 * math.log10(lna_iip3), **carrier["checks"]})
        if two_tone:
            figures.update({"iip3_tr_dbm": carrier["iip3_tr_dbm"],
                            "iip3_err_db": abs(carrier["iip3_tr_dbm"] - carrier["iip3_dbm"])})
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        if two_tone:
            spice.stop(two_tone)
    print("Figures from the Verilog-A model, with parameters from this run's block simulations")
    if two_tone:
        print("iip3_tr_dbm is the whole chain's on transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
