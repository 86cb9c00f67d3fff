import math
import re
from dataclasses import dataclass
from pathlib import Path

from .adc import element_names

BOLTZMANN = 1.380649e-23
AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}   # cap_cmim per um2, from the kit's corners
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


def ktc_sigma(temp_c, top_farads):
    """Differential kT/C noise of the held input, each top plate sampling its own."""
    if top_farads <= 0:
        raise ValueError("top-plate capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / top_farads)


def share_sigma(temp_c, share_farads, top_farads, gain):
    """Differential noise at the input from the share capacitors. Each samples kT/C on its own node
    when its precharge switch opens, and that charge spreads over the top plate it joins; when the
    share switch opens again it leaves kT of the series pair, sqrt(kT CX / (CT (CT + CX))) on the
    plate. Both enter after sampling, so they are referred to the input through the held input's
    gain."""
    if share_farads <= 0 or top_farads <= 0 or gain <= 0:
        raise ValueError("share and top-plate capacitance and the gain must be positive")
    thermal = BOLTZMANN * (temp_c + 273.15)
    precharge = thermal * share_farads / (top_farads + share_farads) ** 2
    partition = thermal * share_farads / (top_farads * (top_farads + share_farads))
    return math.sqrt(2 * (precharge + partition)) / gain


def quantization(lsb_volts):
    """Quantization noise of an LSB referred to the input."""
    if lsb_volts <= 0:
        raise ValueError("the LSB must be positive")
    return lsb_volts / math.sqrt(12)


def mim_coefficient(pdk_root):
    """Relative sigma of a cap_cmim times the square root of its area in um2, as the kit's mismatch
    model draws it: scale = 1 + (agauss(1, c) - 1) / sqrt(area)."""
    path = Path(pdk_root) / MISMATCH_LIB
    text = path.read_text()
    draw = re.search(r"\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", text)
    if not draw or not scale:
        raise ValueError(f"{path}: the cap_cmim mismatch model is not in the expected form")
    return float(draw.group(1))


def mismatch(design, coefficient, generator, corner_cap="typ"):
    """Relative error of every DAC and aux capacitor, each drawn with sigma c / sqrt(area), where
    the area follows from the capacitor's size at the corner's area density. An element of n unit
    MIMs draws the same sigma as the sum of n independent units."""
    errors = {}
    for name, size in element_names().items():
        farads = size(design)
        if farads <= 0:
            continue
        area = farads / AREA[corner_cap]
        errors[name] = float(generator.normal(0.0, coefficient / math.sqrt(area)))
    return errors


@dataclass
class Noise:
    """Random draws of the model's noise sources, in volts: the held differential input (kT/C), the
    comparator at each decision and VDEC at each sampling instant (the detector)."""

    generator: object
    sampled_sigma: float
    decision_sigma: float
    reservoir_sigma: float

    def _draw(self, sigma):
        return float(self.generator.normal(0.0, sigma)) if sigma > 0 else 0.0

    def sampled(self):
        return self._draw(self.sampled_sigma)

    def decision(self):
        return self._draw(self.decision_sigma)

    def reservoir(self):
        return self._draw(self.reservoir_sigma)
