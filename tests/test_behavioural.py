"""The two-tone measurement on a behavioural mixer whose intercept is known in closed form."""

import re
import subprocess

import numpy as np
import pytest

from gadmix_measure.raw import read_plot
from gadmix_measure.twotone import intercept, measure_products

LO = 13e9
IF_LOWER, IF_UPPER = 1.00e9, 1.10e9


def load_impedance(frequency):
    return abs(1 / (1 / 100 + 1 / 2e6 + 2j * np.pi * frequency * 25e-15))


# The deck drives a cubic y = g1 (x - x^3 / vk^2) of the IF input voltage x, multiplied by the
# LO normalised to cos(wLO t). Each IF tone has available power P from 100 ohm, so it reaches
# the 100 ohm input with amplitude Vi = sqrt(200 ohm * P). With x = Vi cos(w1 t) + Vi cos(w2 t)
# the cubic gives g1 Vi (1 - 9 Vi^2 / (4 vk^2)) at w1 and 3 g1 Vi^3 / (4 vk^2) at 2 w1 - w2,
# and the LO splits each into two sidebands of half that current. The load is 100 ohm in
# parallel with 2 Mohm and 25 fF across the outputs, so V(f) = I |Z(f)|.
#
# The small-signal lines a Vi (a = g1 |Z(f1)| / 2) and b Vi^3 (b = 3 g1 |Z(fim)| / (8 vk^2))
# meet at Vi^2 = a / b, so OIP3 = a^3 / b in volts squared, over 2 * 100 ohm for the power, and
# the worse side is the true OIP3. The cubic compresses the fundamental by 9 Vi^2 / (4 vk^2),
# 0.06 dB at -25 dBm, which moves the measured intercept by under 0.1 dB.
def true_oip3(g1, vk):
    sides = []
    for fundamental, product in ((LO + IF_LOWER, LO + 2 * IF_LOWER - IF_UPPER),
                                 (LO + IF_UPPER, LO + 2 * IF_UPPER - IF_LOWER)):
        a = g1 * load_impedance(fundamental) / 2
        b = 3 * g1 * load_impedance(product) / (8 * vk ** 2)
        sides.append(10 * np.log10(a ** 3 / b / (2 * 100) / 1e-3))
    return min(sides)


def true_gain(g1):
    return 10 * np.log10(min((g1 * load_impedance(LO + tone) / 2) ** 2 for tone in (IF_LOWER, IF_UPPER)))


@pytest.fixture(scope="module")
def deck_text(request):
    return (request.config.rootpath / "tests" / "cases" / "behavioural_twotone.sp").read_text()


@pytest.mark.parametrize("pin_low, pin_high", [(-35.0, -25.0), (-40.0, -30.0)])
def test_behavioural_mixer_intercept(deck_text, tmp_path, pin_low, pin_high):
    values = dict(re.findall(r"(\w+)=([\d.e+-]+)", re.search(r"^\.param (.*)$", deck_text, re.M).group(1)))
    g1, vk = float(values["g1"]), float(values["vk"])

    text, count = re.subn(r"let pin_low = \S+\nlet pin_high = \S+",
                          f"let pin_low = {pin_low}\nlet pin_high = {pin_high}", deck_text)
    assert count == 1
    (tmp_path / "deck.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)

    low, high = (measure_products(read_plot(tmp_path / name), LO, IF_LOWER, IF_UPPER)
                 for name in ("twotone_lo.raw", "twotone_hi.raw"))
    result = intercept(low, high, pin_low, pin_high)

    assert result["oip3_dbm"] == pytest.approx(true_oip3(g1, vk), abs=0.5)
    assert result["gain_db"] == pytest.approx(true_gain(g1), abs=0.1)
    assert result["im3_slope_low_side"] == pytest.approx(3.0, abs=0.05)
    assert result["im3_slope_high_side"] == pytest.approx(3.0, abs=0.05)
