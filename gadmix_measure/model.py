"""Behavioural model of gadmix: block runs, parameter fits, and the model's own benches.

The model bench runs at one corner: the blocks on transistors give the tails, the triplet's
DC transfer, the IF input, the load and the LO drive; the parameters are fitted to those
runs; the Verilog-A model then runs the two-tone benches' source, load and measurement.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .common import MeasureError, main_guard, parser, run_folder, thermal_voltage
from .raw import read_plot
from .spectrum import tone_amplitudes, tone_powers
from .twotone import SlopeRejected, intercept, measure_products

LO_HZ = 13e9
IF_HZ = (1.00e9, 1.10e9)
WINDOW_START = 2e-9
WINDOW_LENGTH = 10e-9
LO_AVAILABLE_V = 0.894
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
LOAD_FARADS_PER_SIDE = 50e-15
LINEAR_LEVELS = (-35.0, -25.0)
LOWPOWER_LEVELS = (-40.0, -30.0)
COMPRESSION_LEVELS = tuple(np.arange(-40.0, 10.01, 2.0))
OSDI_NAME = "gadmix_model.osdi"
PAIRS = ("centre", "outer_a", "outer_b")


# --- pair equations

def pair_states(vin, offset, thermal_voltage, emitter_resistance, tail):
    """u solving vin - offset = 2 VT u + RE I tanh(u), element by element, by bisection."""
    drive = np.asarray(vin, dtype=float) - offset
    reach = emitter_resistance * tail
    low = (drive - reach) / (2 * thermal_voltage)
    high = (drive + reach) / (2 * thermal_voltage)
    for _ in range(80):
        middle = 0.5 * (low + high)
        excess = 2 * thermal_voltage * middle + reach * np.tanh(middle) - drive
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    return 0.5 * (low + high)


def triplet_current(vin, parameters, tails):
    """Differential collector current of the three pairs; tails maps a pair to its tail."""
    total = np.zeros_like(np.asarray(vin, dtype=float))
    for pair in PAIRS:
        resistance = parameters["emitter_resistance_" + ("centre" if pair == "centre" else "outer")]
        states = pair_states(vin, parameters["offset_" + pair], parameters["thermal_voltage"],
                             resistance, tails[pair])
        total += tails[pair] * np.tanh(states)
    return parameters["alpha"] * total


CENTRE_SPAN = 0.1
CENTRE_WEIGHT = 10.0
FITTED = ("thermal_voltage", "offset_centre", "offset_outer_a", "offset_outer_b",
          "emitter_resistance_centre", "emitter_resistance_outer", "alpha")


def fit_triplet(sweeps, tails, temperature_c, area_ratio):
    """Fit VT, pair offsets, emitter resistances and alpha to both ranges' DC transfer.

    sweeps and tails map a range name to (vin, idiff) and to the three tail currents.
    Both ranges share every fitted parameter; only the tails differ.
    """
    thermal = thermal_voltage(temperature_c)
    start = np.array([thermal, 0.0, thermal * math.log(area_ratio), -thermal * math.log(area_ratio),
                      5.0, 5.0, 0.99])
    lower = np.array([0.5 * thermal, -0.05, 0.0, -0.3, 0.0, 0.0, 0.8])
    upper = np.array([2.0 * thermal, 0.05, 0.3, 0.0, 200.0, 200.0, 1.2])

    scale = max(float(np.max(np.abs(sweeps["linear"][1]))), 1e-9)
    vin, idiff = sweeps["linear"]
    centre = np.abs(vin) <= CENTRE_SPAN
    if centre.sum() < 11:
        raise MeasureError(f"the linear sweep has fewer than 11 points within {1e3 * CENTRE_SPAN:g} mV")
    gm = np.gradient(idiff, vin)
    gm_scale = float(np.max(np.abs(gm[centre])))

    def sweep_residuals(values):
        parameters = dict(zip(FITTED, values))
        return np.concatenate([(triplet_current(sweep_vin, parameters, tails[name]) - sweep_idiff) / scale
                               for name, (sweep_vin, sweep_idiff) in sweeps.items()])

    # The whole sweep pins the tails' share and the pair offsets; the transconductance near
    # zero input, weighted up, then pins the curvature that sets IM3 at the test levels.
    def weighted_residuals(values):
        model_gm = np.gradient(triplet_current(vin, dict(zip(FITTED, values)), tails["linear"]), vin)
        return np.concatenate([sweep_residuals(values), CENTRE_WEIGHT * (model_gm - gm)[centre] / gm_scale])

    # Which outer pair sits on which side is not known in advance: fit both ways round.
    best = None
    for sign in (1.0, -1.0):
        guess = start.copy()
        guess[2], guess[3] = sign * start[2], sign * start[3]
        bounds_low, bounds_high = lower.copy(), upper.copy()
        if sign < 0:
            bounds_low[2], bounds_high[2] = -0.3, 0.0
            bounds_low[3], bounds_high[3] = 0.0, 0.3
        result = least_squares(sweep_residuals, guess, bounds=(bounds_low, bounds_high), x_scale="jac")
        if best is None or result.cost < best.cost:
            best, best_bounds = result, (bounds_low, bounds_high)
    if not best.success:
        raise MeasureError(f"triplet fit did not converge: {best.message}")
    best = least_squares(weighted_residuals, best.x, bounds=best_bounds, x_scale="jac")
    if not best.success:
        raise MeasureError(f"weighted triplet fit did not converge: {best.message}")
    parameters = dict(zip(FITTED, best.x))
    rms = float(np.sqrt(np.mean(sweep_residuals(best.x) ** 2)))
    if rms > 0.01:
        raise MeasureError(f"triplet fit leaves {100 * rms:.2f} % rms of the swing")
    return parameters, rms


# --- load, input and LO

def input_network(admittance, frequency):
    """Termination resistance and capacitance of a differential input admittance."""
    if not admittance.real > 0:
        raise MeasureError(f"IF input admittance {admittance} has no positive conductance")
    return 1.0 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * frequency)


def load_network(low_impedance, band_impedance, band_frequency,
                 external_ohms=LOAD_OHMS, external_farads=LOAD_FARADS_PER_SIDE):
    """Each output's load resistance and pole, from the differential transimpedance.

    The external load (external_ohms across, external_farads a side) is taken off, so the
    model's own load sits beside the benches' output network as the cells do.
    """
    low = abs(low_impedance)
    band = abs(band_impedance)
    if not 0 < band < low:
        raise MeasureError(f"transimpedance {band:.4g} ohm in band is not below {low:.4g} ohm at low frequency")
    inner_conductance = 1.0 / low - 1.0 / external_ohms
    if not inner_conductance > 0:
        raise MeasureError(f"transimpedance {low:.4g} ohm is not below the external {external_ohms:g} ohm")
    load_resistance = 1.0 / (2.0 * inner_conductance)
    total_conductance = inner_conductance + 1.0 / external_ohms
    susceptance_squared = 1.0 / band ** 2 - total_conductance ** 2
    if not susceptance_squared > 0:
        raise MeasureError("the in-band transimpedance shows no capacitance")
    capacitance = math.sqrt(susceptance_squared) / (2 * math.pi * band_frequency)
    load_capacitance = 2.0 * (capacitance - external_farads / 2.0)
    if not load_capacitance > 0:
        raise MeasureError(f"the load's own capacitance comes out at {load_capacitance:.3g} F")
    return load_resistance, 1.0 / (2 * math.pi * load_resistance * load_capacitance)


def tone_amplitude(plot, positive, negative, frequency, start, length):
    """Peak amplitude of one tone of a differential node pair in a coherent window."""
    values = plot.vector(positive) - plot.vector(negative)
    return tone_amplitudes(plot.scale, values, [frequency], start, length, label=str(plot.path))[frequency]


def window_mean(plot, names, start, length):
    """Mean of the named vectors over a window."""
    chosen = (plot.scale >= start) & (plot.scale <= start + length)
    if plot.scale[-1] < start + length - 1e-15 or chosen.sum() < 10:
        raise MeasureError(f"{plot.path}: too few points from {start * 1e9:g} to {(start + length) * 1e9:g} ns")
    return float(np.mean([np.mean(plot.vector(name)[chosen]) for name in names]))


def lo_network(pin_amplitude, base_amplitude, available=LO_AVAILABLE_V, source_ohms=SOURCE_OHMS):
    """Input resistance that gives the LO pins their amplitude, and the gain to the quad bases."""
    if not 0 < pin_amplitude < available:
        raise MeasureError(f"LO pin amplitude {pin_amplitude:.4g} V is outside 0 to {available:g} V")
    if not base_amplitude > 0:
        raise MeasureError("no LO at the quad bases")
    return source_ohms * pin_amplitude / (available - pin_amplitude), base_amplitude / pin_amplitude


# --- compression

def compression_point(levels, gains):
    """Input level and gain 1 dB below the small-signal gain (the lowest level's)."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise MeasureError("compression needs at least three rising input levels")
    if abs(gains[1] - gains[0]) > 0.1:
        raise MeasureError(f"gain moves {gains[1] - gains[0]:.2f} dB between the two lowest levels, "
                           "so the sweep does not start in the small-signal range")
    target = gains[0] - 1.0
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise MeasureError(f"gain never falls 1 dB below {gains[0]:.2f} dB up to {levels[-1]:g} dBm")
    index = int(below[0])
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    level = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return float(level), float(level + target)


# --- runs

class Runner:
    """Writes decks into the run folder and runs ngspice on them, one thread each."""

    def __init__(self, folder, root, header=None, netlist=None):
        self.folder = Path(folder)
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.times = {}

    def setup(self, model_source):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (kit / name).is_file():
                raise MeasureError(f"the kit's {kit / name} is missing")
            lines.append(f"osdi {kit / name}")
        osdi = self.folder / OSDI_NAME
        command = ["openvaf", str(self.root / model_source), "-o", str(osdi)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not osdi.is_file():
            raise MeasureError(f"openvaf failed on {model_source}: {done.stderr.strip()[-400:]}")
        lines.append(f"osdi {osdi}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def compose(self, bench, name, preamble=(), kit=True, control=()):
        """The bench deck with the corner header, netlist and preamble after its title line, and
        the control lines first in its control section."""
        text = (self.root / bench).read_text().splitlines()
        if not text:
            raise MeasureError(f"{bench} is empty")
        if control:
            starts = [k for k, line in enumerate(text) if re.match(r"\s*\.control\b", line, re.IGNORECASE)]
            if len(starts) != 1:
                raise MeasureError(f"{bench} needs one control section for {control[0]!r}")
            text[starts[0] + 1:starts[0] + 1] = list(control)
        lines = [text[0]]
        if kit:
            if not (self.header and self.netlist):
                raise MeasureError("block runs need SIGNOFF_HEADER and SIGNOFF_NETLIST")
            lines += [f".include {self.header}", f".include {self.netlist}"]
        else:
            lines += corner_lines(self.header)
        lines += list(preamble)
        for line in text[1:]:
            found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if found and (self.root / found.group(1)).is_file():
                line = f".include {self.root / found.group(1)}"
            lines.append(line)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        return deck

    def start(self, deck):
        log = open(deck.with_suffix(".log"), "w")
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                stderr=subprocess.STDOUT), time.monotonic(), log

    def finish(self, deck, started, outputs):
        process, begun, log = started
        code = process.wait()
        log.close()
        self.times[deck.stem] = time.monotonic() - begun
        text = deck.with_suffix(".log").read_text(errors="replace")
        errors = [line for line in text.splitlines()
                  if re.search(r"\berror\b|\bfatal\b|timestep too small|no convergence", line, re.IGNORECASE)]
        if code != 0 or errors:
            detail = errors[0] if errors else f"exit {code}"
            raise MeasureError(f"ngspice failed on {deck.name}: {detail.strip()}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasureError(f"ngspice left no {output} from {deck.name}")

    def run(self, deck, outputs):
        self.finish(deck, self.start(deck), outputs)


def corner_lines(header):
    """The temperature and supply of the corner, which is all that the model decks need."""
    if not header:
        raise MeasureError("SIGNOFF_HEADER is not set")
    lines = [line for line in Path(header).read_text().splitlines()
             if re.match(r"\s*\.(temp|param\s+vdd)\b", line, re.IGNORECASE)]
    if len(lines) != 2:
        raise MeasureError(f"{header} does not give one .temp and one .param vdd")
    return lines


def read_values(path):
    """'name = value' lines of an ngspice print."""
    values = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def read_complex(path):
    """Frequency and complex value from a wrdata file of real and imaginary parts."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 1:
        raise MeasureError(f"{path}: expected four columns of wrdata output")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def tails_of(values, path):
    try:
        return {"centre": values["i(vec)"], "outer_a": values["i(vea)"], "outer_b": values["i(veb)"]}, \
            (values["i(vcp)"] + values["i(vcn)"]) / 2
    except KeyError as missing:
        raise MeasureError(f"{path}: no {missing} printed") from None


# self-heating off in every npn13G2 (a .param has no effect on the kit's subcircuit)
ISOTHERMAL = ("alterparam npn13g2 selft = 0", "reset")


def triplet_run(runner, tag, control=()):
    """Tails, DC transfer of both ranges and the quad's standing current from the triplet block."""
    deck = runner.compose("benches/model_triplet.sp", tag, control=control)
    runner.run(deck, ["tails_linear.txt", "tails_lowpower.txt", "input_linear.txt",
                      "transfer_linear.raw", "transfer_lowpower.raw"])
    tails, sweeps = {}, {}
    quad_current = None
    for name in ("linear", "lowpower"):
        path = runner.folder / f"tails_{name}.txt"
        tails[name], collectors = tails_of(read_values(path), path)
        if name == "linear":
            quad_current = collectors
        plot = read_plot(runner.folder / f"transfer_{name}.raw")
        sweeps[name] = (plot.scale, plot.vector("i(vcp)") - plot.vector("i(vcn)"))
    if min(tails["linear"].values()) <= 0:
        raise MeasureError(f"a tail is off in the linear range: {tails['linear']}")
    return tails, sweeps, quad_current


def pair_skews(parameters, tails):
    """R_E I / V_T of each pair: its fitted emitter resistance times its own tail over V_T."""
    thermal = parameters["thermal_voltage"]
    return {f"reivt_{pair}": parameters["emitter_resistance_" + ("centre" if pair == "centre" else "outer")]
            * tails[pair] / thermal for pair in PAIRS}


def skew_figures(runner, temperature_c, area_ratio):
    """Each pair's R_E I / V_T from the fit on isothermal sweeps, with the fitted parameters."""
    tails, sweeps, _ = triplet_run(runner, "triplet_isothermal", ISOTHERMAL)
    parameters, rms = fit_triplet(sweeps, tails, temperature_c, area_ratio)
    result = pair_skews(parameters, tails["linear"])
    result.update({
        "thermal_voltage_mv": 1e3 * parameters["thermal_voltage"],
        "emitter_resistance_centre_ohm": parameters["emitter_resistance_centre"],
        "emitter_resistance_outer_ohm": parameters["emitter_resistance_outer"],
        "centre_tail_ma": 1e3 * tails["linear"]["centre"],
        "outer_tail_a_ma": 1e3 * tails["linear"]["outer_a"],
        "outer_tail_b_ma": 1e3 * tails["linear"]["outer_b"],
        "fit_rms_pct": 100 * rms,
    })
    return result


def block_parameters(runner, temperature_c, area_ratio):
    """Every model parameter, from the block runs at this corner."""
    tails, sweeps, quad_current = triplet_run(runner, "triplet")
    parameters, rms = fit_triplet(sweeps, tails, temperature_c, area_ratio)
    frequency, admittance = read_complex(runner.folder / "input_linear.txt")
    middle = len(frequency) // 2
    if_resistance, if_capacitance = input_network(admittance[middle], frequency[middle])

    deck = runner.compose("benches/model_lo.sp", "lo", [f".param quad_current={quad_current:.6e}"])
    runner.run(deck, ["lo_drive.raw"])
    lo_plot = read_plot(runner.folder / "lo_drive.raw")
    pins = tone_amplitude(lo_plot, "v(lop)", "v(lon)", LO_HZ, 2e-9, 1e-9)
    bases = tone_amplitude(lo_plot, "v(qbp)", "v(qbn)", LO_HZ, 2e-9, 1e-9)
    base_level = window_mean(lo_plot, ("v(qbp)", "v(qbn)"), 2e-9, 1e-9)

    deck = runner.compose("benches/model_load.sp", "load", [
        f".param quad_current={quad_current:.6e} base_level={base_level:.6f} base_swing={bases:.6f}"])
    runner.run(deck, ["load_low.txt", "load_band.txt"])
    _, low = read_complex(runner.folder / "load_low.txt")
    band_frequency, band = read_complex(runner.folder / "load_band.txt")
    load_resistance, load_pole = load_network(low[0], np.mean(np.abs(band)), float(np.mean(band_frequency)))
    lo_resistance, lo_gain = lo_network(pins, bases)

    parameters.update({
        "centre_tail": tails["linear"]["centre"],
        "outer_tail_a": tails["linear"]["outer_a"],
        "outer_tail_b": tails["linear"]["outer_b"],
        "if_resistance": if_resistance,
        "if_capacitance": if_capacitance,
        "lo_resistance": lo_resistance,
        "lo_gain": lo_gain,
        "load_resistance": load_resistance,
        "load_pole": load_pole,
    })
    extra = {"fit_rms_pct": 100 * rms, "lo_base_amplitude_v": bases,
             "outer_lowpower_pct": 100 * max(abs(tails["lowpower"]["outer_a"]), abs(tails["lowpower"]["outer_b"]))
             / min(tails["linear"]["outer_a"], tails["linear"]["outer_b"])}
    return parameters, extra


def model_card(parameters):
    body = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return (f".model gadmix_behaviour gadmix_model {body}\n"
            ".subckt gadmix VCC GND IFP IFN LOP LON OUTP OUTN RANGE\n"
            "ngadmix VCC GND IFP IFN LOP LON OUTP OUTN RANGE gadmix_behaviour\n"
            ".ends gadmix\n")


def model_run(runner, tag, bench, preamble, outputs):
    """One model deck in a folder of its own, beside a copy of the model card and start-up file."""
    folder = runner.folder / tag
    folder.mkdir(exist_ok=True)
    for name in ("model_dut.inc", ".spiceinit"):
        (folder / name).write_text((runner.folder / name).read_text())
    sub = Runner(folder, runner.root, runner.header, runner.netlist)
    deck = sub.compose(bench, "model", preamble, kit=False)
    sub.run(deck, outputs)
    runner.times[tag] = sub.times["model"]
    return folder


def model_twotone(runner, range_name, levels, tag):
    """The model's products at two levels, through the two-tone benches' deck body."""
    range_v = "{vdd}" if range_name == "linear" else "0"
    preamble = [f".param range_v={range_v}", f".param pin_dbm={levels[0]:g}",
                ".control", f"set pin_high = {levels[1]:g}", ".endc"]
    folder = model_run(runner, tag, "benches/model_twotone.sp", preamble, ["twotone_lo.raw", "twotone_hi.raw"])
    return [measure_products(read_plot(folder / name), LO_HZ, *IF_HZ)
            for name in ("twotone_lo.raw", "twotone_hi.raw")]


def model_compression(runner, range_name, levels=COMPRESSION_LEVELS):
    range_v = "{vdd}" if range_name == "linear" else "0"
    listed = " ".join(f"{level:g}" for level in levels)
    preamble = [f".param range_v={range_v}", ".control", f"set levels = ( {listed} )", ".endc"]
    folder = model_run(runner, f"compression_{range_name}", "benches/model_compression.sp", preamble,
                       [f"compression_{level:g}.raw" for level in levels])
    output = LO_HZ + IF_HZ[0]
    powers = []
    for level in levels:
        plot = read_plot(folder / f"compression_{level:g}.raw")
        powers.append(tone_powers(plot, [output], WINDOW_START, WINDOW_LENGTH)[output])
    powers = np.array(powers)
    return np.asarray(levels), powers, powers - np.asarray(levels)


def worst_products(products):
    """Weaker fundamental and stronger IM3 product of one run."""
    return (min(products.fundamental_lower, products.fundamental_upper),
            max(products.im3_lower, products.im3_upper))


def figures(arguments):
    folder = run_folder(arguments.dir)
    root = Path(arguments.root).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not (header and netlist and temperature):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    runner = Runner(folder, root, header, netlist)
    runner.setup(arguments.source)
    if arguments.skew:
        return skew_figures(runner, float(temperature), arguments.area_ratio)

    # The transistors' two-tone is by far the longest run, so it starts first.
    transistors = None
    if arguments.transistors:
        deck = runner.compose("benches/twotone_linear.sp", "transistor_twotone")
        transistors = (deck, runner.start(deck))

    # The transistors' run is stopped when anything before its end fails.
    try:
        parameters, extra = block_parameters(runner, float(temperature), arguments.area_ratio)
        (folder / "model_dut.inc").write_text(model_card(parameters))

        # A rejected pair prints no OIP3 (and so fails its rows), while every other figure still
        # prints; only a failed simulation stops the bench.
        low, high = model_twotone(runner, "linear", LINEAR_LEVELS, "twotone_linear")
        result = {}
        model = rejected_or(lambda: intercept(low, high, *LINEAR_LEVELS), "model")
        if model:
            result.update({"oip3_linear_model_dbm": model["oip3_dbm"], "gain_linear_model_db": model["gain_db"]})
        result["im3_slope_low_side_model"], result["im3_slope_high_side_model"] = model_slopes(low, high)

        if arguments.compression:
            for name in ("linear", "lowpower"):
                levels, _, gains = model_compression(runner, name)
                p1db_in, p1db_out = compression_point(levels, gains)
                result[f"p1db_in_{name}_dbm"] = p1db_in
                result[f"p1db_out_{name}_dbm"] = p1db_out

        if arguments.sweep:
            write_sweeps(runner, folder)
            low, high = model_twotone(runner, "lowpower", LOWPOWER_LEVELS, "twotone_lowpower")
            lowpower = rejected_or(lambda: intercept(low, high, *LOWPOWER_LEVELS), "model, low-power range")
            if lowpower:
                result["oip3_lowpower_model_dbm"] = lowpower["oip3_dbm"]
                result["gain_lowpower_model_db"] = lowpower["gain_db"]

    except BaseException:
        if transistors:
            transistors[1][0].kill()
        raise

    if transistors:
        deck, started = transistors
        runner.finish(deck, started, ["twotone_lo.raw", "twotone_hi.raw"])
        products = [measure_products(read_plot(folder / name), LO_HZ, *IF_HZ)
                    for name in ("twotone_lo.raw", "twotone_hi.raw")]
        measured = rejected_or(lambda: intercept(*products, *LINEAR_LEVELS), "transistors")
        if measured:
            result["oip3_linear_transistor_dbm"] = measured["oip3_dbm"]
            result["gain_linear_transistor_db"] = measured["gain_db"]
        if measured and model:
            result["oip3_linear_error_db"] = abs(model["oip3_dbm"] - measured["oip3_dbm"])

    result.update(printed_parameters(parameters))
    result.update(extra)
    with open(folder / "times.csv", "w") as handle:
        handle.write("run,seconds\n")
        for name, seconds in runner.times.items():
            handle.write(f"{name},{seconds:.1f}\n")
    return result


def rejected_or(function, who):
    """The intercept, or None with a note when the pair's IM3 slope is out of window."""
    try:
        return function()
    except SlopeRejected as error:
        print(f"model: {who}: {error}", file=sys.stderr)
        return None


def model_slopes(low, high):
    step = LINEAR_LEVELS[1] - LINEAR_LEVELS[0]
    return (high.im3_lower - low.im3_lower) / step, (high.im3_upper - low.im3_upper) / step


def printed_parameters(parameters):
    return {
        "centre_tail_ma": 1e3 * parameters["centre_tail"],
        "outer_tail_a_ma": 1e3 * parameters["outer_tail_a"],
        "outer_tail_b_ma": 1e3 * parameters["outer_tail_b"],
        "alpha": parameters["alpha"],
        "thermal_voltage_mv": 1e3 * parameters["thermal_voltage"],
        "offset_centre_mv": 1e3 * parameters["offset_centre"],
        "offset_outer_a_mv": 1e3 * parameters["offset_outer_a"],
        "offset_outer_b_mv": 1e3 * parameters["offset_outer_b"],
        "emitter_resistance_centre_ohm": parameters["emitter_resistance_centre"],
        "emitter_resistance_outer_ohm": parameters["emitter_resistance_outer"],
        "if_resistance_ohm": parameters["if_resistance"],
        "if_capacitance_ff": 1e15 * parameters["if_capacitance"],
        "lo_resistance_ohm": parameters["lo_resistance"],
        "lo_gain": parameters["lo_gain"],
        "load_resistance_ohm": parameters["load_resistance"],
        "load_pole_ghz": 1e-9 * parameters["load_pole"],
    }


SWEEP_LEVELS = {"linear": tuple(np.arange(-40.0, -9.9, 2.5)), "lowpower": tuple(np.arange(-45.0, -14.9, 2.5))}


def write_sweeps(runner, folder):
    """OIP3 against input level and compression in both ranges, as CSV files in the run folder."""
    summary = {}
    for name in ("linear", "lowpower"):
        rows = []
        levels = SWEEP_LEVELS[name]
        for index in range(0, len(levels) - 1, 2):
            pair = (levels[index], levels[index + 1])
            for level, products in zip(pair, model_twotone(runner, name, pair, f"sweep_{name}_{index}")):
                fundamental, im3 = worst_products(products)
                rows.append((level, fundamental, im3, fundamental + (fundamental - im3) / 2))
        if len(levels) % 2:
            last = (levels[-1], levels[-1] + 2.5)
            products = model_twotone(runner, name, last, f"sweep_{name}_last")[0]
            fundamental, im3 = worst_products(products)
            rows.append((levels[-1], fundamental, im3, fundamental + (fundamental - im3) / 2))
        np.savetxt(folder / f"{name}_twotone.csv", np.array(rows), delimiter=",", fmt="%.4f",
                   header="pin_dbm,fundamental_dbm,im3_dbm,oip3_dbm", comments="")
        levels, powers, gains = model_compression(runner, name)
        np.savetxt(folder / f"{name}_compression.csv", np.column_stack([levels, powers, gains]),
                   delimiter=",", fmt="%.4f", header="pin_dbm,pout_dbm,gain_db", comments="")
        summary[f"p1db_in_{name}_dbm"], summary[f"p1db_out_{name}_dbm"] = compression_point(levels, gains)
    with open(folder / "summary.csv", "w") as handle:
        handle.write("name,value\n")
        for name, value in summary.items():
            handle.write(f"{name},{value:.4f}\n")


def main():
    command = parser("gadmix behavioural model: block runs, fits and the model's benches")
    command.add_argument("--root", default=".", help="project root")
    command.add_argument("--source", default="model/gadmix_model.va", help="Verilog-A source")
    command.add_argument("--area-ratio", type=float, required=True,
                         help="outer pairs' emitter-area ratio A, the fit's starting offset VT ln A")
    command.add_argument("--skew", action="store_true",
                         help="only fit the triplet's isothermal sweeps and print each pair's R_E I / V_T")
    command.add_argument("--transistors", action="store_true",
                         help="also run the transistors' linear two-tone and print the model's error")
    command.add_argument("--compression", action="store_true", help="print both ranges' P1dB")
    command.add_argument("--sweep", action="store_true",
                         help="write OIP3 against level and compression in both ranges as CSV files")
    arguments = command.parse_args()
    main_guard("model", lambda: figures(arguments))


if __name__ == "__main__":
    main()
