"""Behavioural model of gadmix: block runs, parameter fits, and the model's own benches.

The model bench runs at one corner: the blocks on transistors give the tails, the triplet's
DC transfer and its two-tone products at 1 GHz, the IF input, the load and the LO drive; the
parameters are fitted to those runs; the Verilog-A model then runs the two-tone benches'
source, load and measurement.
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
from .spectrum import output_bins, tone_amplitudes, tone_powers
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


# --- IF input and the triplet at 1 GHz

def input_charge(vin, capacitance, rise, width):
    """IF input charge whose capacitance is capacitance + rise tanh^2(vin / width)."""
    vin = np.asarray(vin, dtype=float)
    return capacitance * vin + rise * (vin - width * np.tanh(vin / width))


def fit_input(offsets, admittances, frequency):
    """Resistance and capacitance curve of the differential IF input from its admittance at DC offsets.

    The capacitance is fitted as C + dC tanh^2(vin / w), which stays bounded for the large
    inputs of the compression sweeps. The block runs show it rising away from rest (in the
    linear range at tt, from 488 fF to 521 fF at 100 mV), and that rise adds IM3 against
    the source. The conductance moves by under 0.2 % over the offsets, so its mean is taken.
    """
    offsets = np.asarray(offsets, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if offsets.size < 5 or offsets.size != admittances.size:
        raise MeasureError("the IF input needs its admittance at five or more offsets")
    if not np.all(admittances.real > 0):
        raise MeasureError("the IF input admittance has no positive conductance at every offset")
    capacitance = admittances.imag / (2 * math.pi * frequency)
    scale = float(np.max(np.abs(capacitance)))
    if not np.all(capacitance > 0):
        raise MeasureError("the IF input admittance is not capacitive at every offset")
    span = float(np.max(np.abs(offsets)))

    def residuals(values):
        base, rise, width = values
        return (base + rise * np.tanh(offsets / width) ** 2 - capacitance) / scale

    at_rest = float(np.interp(0.0, offsets, capacitance))
    result = least_squares(residuals, [at_rest, capacitance[-1] - at_rest, span],
                           bounds=([0.0, -scale, 0.05 * span], [2 * scale, 2 * scale, 10 * span]),
                           x_scale="jac")
    if not result.success:
        raise MeasureError(f"the IF capacitance fit did not converge: {result.message}")
    base, rise, width = result.x
    if not base + min(rise, 0.0) > 0:
        raise MeasureError(f"the IF capacitance fit goes negative ({base:.3g} F, {rise:.3g} F)")
    return ({"resistance": float(1.0 / np.mean(admittances.real)), "capacitance": base,
             "rise": rise, "width": width},
            float(np.max(np.abs(result.fun))))


HARMONIC_SAMPLES = 512
HARMONIC_TOLERANCE = 1e-13


def periodic_input(network, amplitudes, frequencies, period,
                   source_ohms=SOURCE_OHMS, samples=HARMONIC_SAMPLES):
    """Periodic IF pin voltage of the model's triplet behind the floating source.

    The period is sampled and solved by chord iteration, each step through the input's mean
    linear admittance in the frequency domain. That avoids dense solves, which a shared
    BLAS makes slow, and converges because the signal moves that admittance by far less
    than it is. The triplet's own input current is in the fitted network.
    """
    time = np.arange(samples) * period / samples
    source = sum(amplitude * np.sin(2 * math.pi * frequency * time)
                 for amplitude, frequency in zip(amplitudes, frequencies))
    omega = 2 * math.pi * np.fft.rfftfreq(samples, period / samples)
    if samples % 2 == 0:
        omega[-1] = 0.0

    def derivative(values):
        return np.fft.irfft(1j * omega * np.fft.rfft(values), samples)

    conductance = 1.0 / source_ohms + 1.0 / network["resistance"]
    vin = source * (1.0 / source_ohms) / conductance
    for _ in range(200):
        charge = input_charge(vin, network["capacitance"], network["rise"], network["width"])
        residual = (source - vin) / source_ohms - vin / network["resistance"] - derivative(charge)
        mean_capacitance = network["capacitance"] + network["rise"] * np.mean(np.tanh(vin / network["width"]) ** 2)
        step = np.fft.irfft(np.fft.rfft(residual) / (conductance + 1j * omega * mean_capacitance), samples)
        vin = vin + step
        if np.max(np.abs(step)) < HARMONIC_TOLERANCE * max(np.max(np.abs(vin)), 1e-6):
            return time, vin
    raise MeasureError("the model's IF input did not settle to a periodic solution")


def spectrum_lines(values, period, frequencies):
    """Peak amplitude of each frequency in a sampled period."""
    spectrum = np.fft.rfft(values) * 2 / len(values)
    lines = {}
    for frequency in frequencies:
        index = frequency * period
        if abs(index - round(index)) > 1e-6:
            raise MeasureError(f"{frequency / 1e9:g} GHz is not a line of a {period * 1e9:g} ns period")
        lines[frequency] = float(abs(spectrum[int(round(index))]))
    return lines


def collector_products(parameters, tails, network, open_circuit, frequencies=IF_HZ):
    """Fundamental and IM3 of the model triplet's collector current, each as a peak amplitude,
    for two tones of the given open-circuit peak behind the floating source."""
    lower, upper = frequencies
    period = 1.0 / math.gcd(int(round(lower)), int(round(upper)))
    _, vin = periodic_input(network, (open_circuit, open_circuit), frequencies, period)
    current = triplet_current(vin, parameters, tails)
    lines = spectrum_lines(current, period, (lower, upper, 2 * lower - upper, 2 * upper - lower))
    return np.array([lines[lower], lines[upper], lines[2 * lower - upper], lines[2 * upper - lower]])


def im3_dbc(products):
    """IM3 of each side under its own tone's fundamental, dB."""
    products = np.asarray(products, dtype=float)
    return 20 * np.log10(products[2:] / products[:2])


def fit_rf_resistances(parameters, tails, network, measured, open_circuits):
    """Emitter resistances that give the model triplet the measured collector IM3 at 1 GHz.

    measured holds, for each open-circuit tone peak, the block's collector products as
    collector_products gives them. Both resistances are scaled by one factor: the two test
    levels cannot tell the centre pair's resistance from the outer pairs', so their ratio
    stays that of the DC fit.
    """
    targets = [im3_dbc(products) for products in measured]
    names = ("emitter_resistance_centre", "emitter_resistance_outer")

    def residuals(values):
        trial = dict(parameters, **{name: values[0] * parameters[name] for name in names})
        return np.concatenate([im3_dbc(collector_products(trial, tails, network, level)) - target
                               for level, target in zip(open_circuits, targets)])

    result = least_squares(residuals, [1.0], bounds=([0.0], [20.0]), diff_step=1e-4)
    if not result.success:
        raise MeasureError(f"the 1 GHz emitter-resistance fit did not converge: {result.message}")
    return {name: result.x[0] * parameters[name] for name in names}, float(np.max(np.abs(result.fun)))


def quad_cubic(plot, if_current, lo=LO_HZ, frequencies=IF_HZ, start=WINDOW_START, length=WINDOW_LENGTH):
    """Third-order coefficient (A^-2, positive when it expands) of the quad's own transfer of
    its emitter current, from its output products for two injected tones of peak if_current.

    Each IM3 product is referred to its tone with the phases of both tones taken out, and
    only its part in phase with the tones is kept: that is the part a memoryless cubic
    gives. At tt its quadrature part moves the mixer's IM3 by about 0.15 dB.
    """
    lower, upper = frequencies
    bins = output_bins(plot, [lo + lower, lo + upper, lo + 2 * lower - upper, lo + 2 * upper - lower],
                       start, length)
    first, second, product_lower, product_upper = bins.values()
    ratios = (product_lower / first * (second / first) * abs(first / second),
              product_upper / second * (first / second) * abs(second / first))
    in_phase = float(np.mean([ratio.real for ratio in ratios]))
    return 4.0 / 3.0 * in_phase / if_current ** 2, [complex(ratio) for ratio in ratios]


def model_conversion(parameters, temperature_c, frequency):
    """Output peak of the model's quad and load for a unit peak of differential IF current,
    at the output frequency, with the quad's cubic and conversion factors left out."""
    pins = LO_AVAILABLE_V * parameters["lo_resistance"] / (SOURCE_OHMS + parameters["lo_resistance"])
    phase = 2 * math.pi * np.arange(1024) / 1024
    commutation = np.tanh(parameters["lo_gain"] * pins * np.sin(phase) / (2 * thermal_voltage(temperature_c)))
    fundamental = abs(np.fft.rfft(commutation)[1]) * 2 / phase.size
    resistance = parameters["load_resistance"]
    capacitance = 1 / (2 * math.pi * parameters["load_pole"] * resistance)
    admittance = (1 / (2 * resistance) + 1 / LOAD_OHMS
                  + 2j * math.pi * frequency * (capacitance / 2 + LOAD_FARADS_PER_SIDE / 2))
    return fundamental / 4 / abs(admittance)


def quad_gain(plot, tones, conversion, cubic=0.0, lo=LO_HZ, frequencies=IF_HZ, start=WINDOW_START,
              length=WINDOW_LENGTH):
    """The quad's conversion of injected tones against the model's, as a factor.

    tones holds each injected tone's peak (zero for a tone left out), and conversion maps
    each output frequency to the model's output for a unit IF peak. The cubic's share of
    the fundamentals is taken out first.
    """
    present = [(tone, frequency) for tone, frequency in zip(tones, frequencies) if tone > 0]
    if not present:
        raise MeasureError("the quad's conversion needs at least one injected tone")
    bins = output_bins(plot, [lo + frequency for _, frequency in present], start, length)
    squared = sum(tone ** 2 for tone in tones)
    factors = []
    for tone, frequency in present:
        # y = x + k x^3 lifts a tone by 3/4 k (its own square + twice every other's)
        lifted = tone * (1 + cubic * 0.75 * (2 * squared - tone ** 2))
        factors.append(abs(bins[lo + frequency]) / (lifted * conversion[lo + frequency]))
    return float(np.mean(factors))


# --- load, input and LO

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
        self.folder = Path(folder).resolve()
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

    def compose(self, bench, name, preamble=(), kit=True, control=(), tail=()):
        """The bench deck with the corner header, netlist and preamble after its title line, the
        control lines first in its control section, and the tail lines after its body."""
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
        lines += list(tail)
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


ADMITTANCE_OFFSETS = tuple(round(0.0125 * step, 4) for step in range(-8, 9))
ADMITTANCE_HZ = 1.05e9

# the fitted IF input of each range: quantity, printed unit and scale, and each range's name suffix
INPUT_QUANTITIES = {"resistance": ("ohm", 1.0), "capacitance": ("ff", 1e15), "rise": ("ff", 1e15),
                    "width": ("mv", 1e3)}
INPUT_SUFFIXES = {"linear": "", "lowpower": "_lowpower"}


def offset_name(offset):
    return f"{offset:g}"


def triplet_run(runner, tag, control=()):
    """Tails, DC transfer of both ranges, the IF input admittance at DC offsets and the quad's
    standing current from the triplet block."""
    listed = " ".join(offset_name(offset) for offset in ADMITTANCE_OFFSETS)
    deck = runner.compose("benches/model_triplet.sp", tag, control=(*control, f"set offsets = ( {listed} )"))
    admittance_files = [f"admittance_{name}_{offset_name(offset)}.txt"
                        for name in ("linear", "lowpower") for offset in ADMITTANCE_OFFSETS]
    runner.run(deck, ["tails_linear.txt", "tails_lowpower.txt",
                      "transfer_linear.raw", "transfer_lowpower.raw", *admittance_files])
    tails, sweeps, admittances = {}, {}, {}
    quad_current = None
    for name in ("linear", "lowpower"):
        path = runner.folder / f"tails_{name}.txt"
        tails[name], collectors = tails_of(read_values(path), path)
        if name == "linear":
            quad_current = collectors
        plot = read_plot(runner.folder / f"transfer_{name}.raw")
        sweeps[name] = (plot.scale, plot.vector("i(vcp)") - plot.vector("i(vcn)"))
        values = []
        for offset in ADMITTANCE_OFFSETS:
            frequency, admittance = read_complex(runner.folder / f"admittance_{name}_{offset_name(offset)}.txt")
            if abs(frequency[0] - ADMITTANCE_HZ) > 1.0:
                raise MeasureError(f"admittance_{name}_{offset_name(offset)}.txt is at {frequency[0]:g} Hz")
            values.append(admittance[0])
        admittances[name] = np.array(values)
    if min(tails["linear"].values()) <= 0:
        raise MeasureError(f"a tail is off in the linear range: {tails['linear']}")
    return tails, sweeps, admittances, quad_current


QUAD_GAIN_START = 2e-9
QUAD_GAIN_LENGTH = 1e-9


def quad_run(runner, tag, range_v, tones, stop):
    deck = runner.compose("benches/model_quad_rf.sp", tag,
                          [f".param range_v={range_v} tone_lower={tones[0]:.6e} tone_upper={tones[1]:.6e}"],
                          control=(f"set stop = {stop}",))
    runner.run(deck, ["quad_rf.raw"])
    return read_plot(runner.folder / "quad_rf.raw")


def open_circuit_peak(level_dbm, source_ohms=SOURCE_OHMS):
    """Open-circuit peak of one tone of the given available power, as the benches set vs1."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (level_dbm / 10))


def block_products(plot, start=WINDOW_START, length=WINDOW_LENGTH):
    """Fundamentals and IM3 of the held collectors' differential current, as peak amplitudes."""
    lower, upper = IF_HZ
    frequencies = (lower, upper, 2 * lower - upper, 2 * upper - lower)
    current = plot.vector("i(vcp)") - plot.vector("i(vcn)")
    lines = tone_amplitudes(plot.scale, current, list(frequencies), start, length, label=str(plot.path))
    return np.array([lines[frequency] for frequency in frequencies])


def pair_skews(parameters, tails):
    """R_E I / V_T of each pair: its fitted emitter resistance times its own tail over V_T."""
    thermal = parameters["thermal_voltage"]
    return {f"reivt_{pair}": parameters["emitter_resistance_" + ("centre" if pair == "centre" else "outer")]
            * tails[pair] / thermal for pair in PAIRS}


def skew_figures(runner, temperature_c, area_ratio):
    """Each pair's R_E I / V_T from the fit on isothermal sweeps, with the fitted parameters."""
    tails, sweeps, _, _ = triplet_run(runner, "triplet_isothermal", ISOTHERMAL)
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
    # The triplet's units are isothermal at 1 GHz (the thermal pole is near 32 MHz, and at rest
    # every unit runs at the same current density), while a DC sweep heats the small outer
    # units statically and so bends the curve with a term the signal never sees (review
    # finding DC-2). Every triplet run for the fit therefore has self-heating off.
    tails, sweeps, admittances, quad_current = triplet_run(runner, "triplet", ISOTHERMAL)
    parameters, rms = fit_triplet(sweeps, tails, temperature_c, area_ratio)
    network = {}
    input_spread = 0.0
    for name in ("linear", "lowpower"):
        network[name], spread = fit_input(ADMITTANCE_OFFSETS, admittances[name], ADMITTANCE_HZ)
        input_spread = max(input_spread, spread)

    # The third-order term at the test levels comes from the triplet's own 1 GHz products,
    # behind the benches' source: a DC curve misses the core's dynamics at 1 GHz and the
    # nonlinear input current against the source (review finding LS-5).
    deck = runner.compose("benches/model_triplet_rf.sp", "triplet_rf",
                          [".param range_v={vdd}", f".param pin_dbm={LINEAR_LEVELS[0]:g}"],
                          control=(*ISOTHERMAL, f"set pin_high = {LINEAR_LEVELS[1]:g}"))
    runner.run(deck, ["triplet_rf_lo.raw", "triplet_rf_hi.raw"])
    measured = [block_products(read_plot(runner.folder / name)) for name in ("triplet_rf_lo.raw", "triplet_rf_hi.raw")]
    open_circuits = [open_circuit_peak(level) for level in LINEAR_LEVELS]
    dc_resistances = {name: parameters[name] for name in ("emitter_resistance_centre", "emitter_resistance_outer")}
    resistances, im3_residual = fit_rf_resistances(parameters, tails["linear"], network["linear"], measured, open_circuits)
    parameters.update(resistances)
    fundamental_error = max(abs(20 * math.log10(collector_products(parameters, tails["linear"], network["linear"], level)[side]
                                                / products[side]))
                            for level, products in zip(open_circuits, measured) for side in (0, 1))

    deck = runner.compose("benches/model_lo.sp", "lo", [f".param range_v={{vdd}} quad_current={quad_current:.6e}"])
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
    parameters.update({"lo_resistance": lo_resistance, "lo_gain": lo_gain,
                       "load_resistance": load_resistance, "load_pole": load_pole})

    # The quad adds IM3 of its own, which the held collectors above do not see, and its
    # conversion differs between the ranges (by 1.4 dB at tt), which the linear-range LO and
    # load runs do not see. Both come from the quad with the triplet quiet and tones
    # injected at the collectors: two of the size the triplet gave at the upper linear test
    # level, then in the low-power range one of the size it gave at the lower.
    conversion = {LO_HZ + frequency: model_conversion(parameters, temperature_c, LO_HZ + frequency)
                  for frequency in IF_HZ}
    if_current = float(np.mean(measured[1][:2]))
    plot = quad_run(runner, "quad_rf", "{vdd}", (if_current, if_current), "12n")
    parameters["quad_cubic"], quad_ratios = quad_cubic(plot, if_current)
    parameters["quad_gain"] = quad_gain(plot, (if_current, if_current), conversion, parameters["quad_cubic"])
    small = float(np.mean(measured[0][:2]))
    plot = quad_run(runner, "quad_gain_lowpower", "0", (small, 0.0), "3n")
    parameters["quad_gain_lowpower"] = quad_gain(plot, (small, 0.0), conversion, parameters["quad_cubic"],
                                                 start=QUAD_GAIN_START, length=QUAD_GAIN_LENGTH)

    parameters.update({
        "centre_tail": tails["linear"]["centre"],
        "outer_tail_a": tails["linear"]["outer_a"],
        "outer_tail_b": tails["linear"]["outer_b"],
        **{f"if_{quantity}{suffix}": network[name][quantity]
           for name, suffix in INPUT_SUFFIXES.items() for quantity in INPUT_QUANTITIES},
    })
    extra = {"fit_rms_pct": 100 * rms, "lo_base_amplitude_v": bases,
             "input_fit_spread_pct": 100 * input_spread,
             "dc_emitter_resistance_centre_ohm": dc_resistances["emitter_resistance_centre"],
             "dc_emitter_resistance_outer_ohm": dc_resistances["emitter_resistance_outer"],
             "rf_im3_residual_db": im3_residual, "rf_fundamental_error_db": fundamental_error,
             "quad_im3_dbc": 20 * math.log10(max(abs(ratio) for ratio in quad_ratios)),
             "quad_im3_phase_deg": math.degrees(float(np.mean([np.angle(ratio) for ratio in quad_ratios]))),
             "outer_lowpower_pct": 100 * max(abs(tails["lowpower"]["outer_a"]), abs(tails["lowpower"]["outer_b"]))
             / min(tails["linear"]["outer_a"], tails["linear"]["outer_b"])}
    return parameters, extra


def model_card(parameters):
    body = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return (f".model gadmix_behaviour gadmix_model {body}\n"
            ".subckt gadmix VCC GND IFP IFN LOP LON OUTP OUTN RANGE\n"
            "ngadmix VCC GND IFP IFN LOP LON OUTP OUTN RANGE gadmix_behaviour\n"
            ".ends gadmix\n")


def model_run(runner, tag, bench, preamble, outputs, tail=()):
    """One model deck in a folder of its own, beside a copy of the model card and start-up file."""
    sub = sub_runner(runner, tag, ("model_dut.inc", ".spiceinit"))
    deck = sub.compose(bench, "model", preamble, kit=False, tail=tail)
    sub.run(deck, outputs)
    runner.times[tag] = sub.times["model"]
    return sub.folder


LOOSE_ABOVE_DBM = -25.0
TIGHT_TOLERANCE = ".option reltol=1e-10 abstol=1e-18 vntol=1e-12"
LOOSE_TOLERANCE = ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"


def twotone_preamble(range_name, levels):
    range_v = "{vdd}" if range_name == "linear" else "0"
    return [f".param range_v={range_v}", f".param pin_dbm={levels[0]:g}",
            ".control", f"set pin_high = {levels[1]:g}", ".endc"]


def twotone_tolerance(levels):
    """The model two-tone's tolerance, which must follow the benches' own .option line.

    The tight one is for the test levels, where the IM3 lies 50 to 72 dB under the tones.
    Above them ngspice stalls on it (timestep too small at -15 dBm, tt and slow_cold),
    while the larger products need no more than the tolerance of the compression decks.
    """
    return LOOSE_TOLERANCE if levels[1] > LOOSE_ABOVE_DBM else TIGHT_TOLERANCE


def model_twotone(runner, range_name, levels, tag):
    """The model's products at two levels, through the two-tone benches' deck body."""
    folder = model_run(runner, tag, "benches/model_twotone.sp", twotone_preamble(range_name, levels),
                       ["twotone_lo.raw", "twotone_hi.raw"], tail=[twotone_tolerance(levels)])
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

    # The transistors' two-tones are by far the longest runs. The first starts at once and runs
    # beside the block and model runs; a second follows those, so that no more than two
    # simulations run at a time.
    ranges = list(dict.fromkeys(arguments.transistors or ()))
    transistors = {}
    if ranges:
        transistors[ranges[0]] = transistor_run(runner, ranges[0])

    # The transistors' runs are stopped when anything before their end fails.
    try:
        parameters, extra = block_parameters(runner, float(temperature), arguments.area_ratio)
        (folder / "model_dut.inc").write_text(model_card(parameters))

        # A rejected pair prints no OIP3 (and so fails its rows), while every other figure still
        # prints; only a failed simulation stops the bench.
        low, high = model_twotone(runner, "linear", LINEAR_LEVELS, "twotone_linear")
        result = {}
        model = {"linear": rejected_or(lambda: intercept(low, high, *LINEAR_LEVELS), "model")}
        if model["linear"]:
            result.update({"oip3_linear_model_dbm": model["linear"]["oip3_dbm"],
                           "gain_linear_model_db": model["linear"]["gain_db"]})
        result["im3_slope_low_side_model"], result["im3_slope_high_side_model"] = model_slopes(low, high)

        if arguments.compression:
            for name in ("linear", "lowpower"):
                levels, _, gains = model_compression(runner, name)
                p1db_in, p1db_out = compression_point(levels, gains)
                result[f"p1db_in_{name}_dbm"] = p1db_in
                result[f"p1db_out_{name}_dbm"] = p1db_out

        if arguments.sweep:
            write_sweeps(runner, folder)

        if arguments.sweep or "lowpower" in ranges:
            low, high = model_twotone(runner, "lowpower", LOWPOWER_LEVELS, "twotone_lowpower")
            model["lowpower"] = rejected_or(lambda: intercept(low, high, *LOWPOWER_LEVELS),
                                            "model, low-power range")
            if model["lowpower"]:
                result["oip3_lowpower_model_dbm"] = model["lowpower"]["oip3_dbm"]
                result["gain_lowpower_model_db"] = model["lowpower"]["gain_db"]

        for name in ranges[1:]:
            transistors[name] = transistor_run(runner, name)

    except BaseException:
        for _, _, started in transistors.values():
            started[0].kill()
        raise

    for name, (owner, deck, started) in transistors.items():
        owner.finish(deck, started, ["twotone_lo.raw", "twotone_hi.raw"])
        runner.times[f"transistor_{name}"] = owner.times.pop(deck.stem)
        products = [measure_products(read_plot(owner.folder / raw), LO_HZ, *IF_HZ)
                    for raw in ("twotone_lo.raw", "twotone_hi.raw")]
        levels = LINEAR_LEVELS if name == "linear" else LOWPOWER_LEVELS
        measured = rejected_or(lambda: intercept(*products, *levels), f"transistors, {name} range")
        if measured:
            result[f"oip3_{name}_transistor_dbm"] = measured["oip3_dbm"]
            result[f"gain_{name}_transistor_db"] = measured["gain_db"]
        if measured and model.get(name):
            result.update(agreement(name, model[name], measured))

    result.update(printed_parameters(parameters))
    result.update(extra)
    with open(folder / "times.csv", "w") as handle:
        handle.write("run,seconds\n")
        for name, seconds in runner.times.items():
            handle.write(f"{name},{seconds:.1f}\n")
    return result


def transistor_run(runner, name):
    """Start the transistors' two-tone of one range in a folder of its own."""
    sub = sub_runner(runner, f"transistor_{name}", (".spiceinit",))
    deck = sub.compose(f"benches/twotone_{name}.sp", "transistor_twotone")
    return sub, deck, sub.start(deck)


def agreement(name, model, measured):
    """The model's OIP3 error against the transistors, and its split into gain and IIP3."""
    gain = model["gain_db"] - measured["gain_db"]
    oip3 = model["oip3_dbm"] - measured["oip3_dbm"]
    return {f"oip3_{name}_error_db": abs(oip3), f"oip3_{name}_offset_db": oip3,
            f"gain_{name}_offset_db": gain, f"iip3_{name}_offset_db": oip3 - gain}


def sub_runner(runner, tag, copied):
    """A runner in a folder of its own under the run folder, with copies of the named files."""
    folder = runner.folder / tag
    folder.mkdir(exist_ok=True)
    for name in copied:
        (folder / name).write_text((runner.folder / name).read_text())
    return Runner(folder, runner.root, runner.header, runner.netlist)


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
        **{f"if_{quantity}{suffix}_{unit}": scale * parameters[f"if_{quantity}{suffix}"]
           for suffix in INPUT_SUFFIXES.values() for quantity, (unit, scale) in INPUT_QUANTITIES.items()},
        "lo_resistance_ohm": parameters["lo_resistance"],
        "lo_gain": parameters["lo_gain"],
        "load_resistance_ohm": parameters["load_resistance"],
        "load_pole_ghz": 1e-9 * parameters["load_pole"],
        "quad_cubic_per_a2": parameters["quad_cubic"],
        "quad_gain": parameters["quad_gain"],
        "quad_gain_lowpower": parameters["quad_gain_lowpower"],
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
    command.add_argument("--transistors", nargs="+", choices=("linear", "lowpower"), metavar="RANGE",
                         help="also run the transistors' two-tone in these ranges (linear, lowpower) "
                              "and print the model's error in each")
    command.add_argument("--compression", action="store_true", help="print both ranges' P1dB")
    command.add_argument("--sweep", action="store_true",
                         help="write OIP3 against level and compression in both ranges as CSV files")
    arguments = command.parse_args()
    main_guard("model", lambda: figures(arguments))


if __name__ == "__main__":
    main()
