import re

import numpy as np

from . import measure
from .runner import ROOT, SimulationError

COSIM = ROOT / "build" / "logic" / "quesar_ctrl_cosim.spice"
CYCLE = 31.25e-9
FRAME = 32 * CYCLE
RAMP = 1e-6
RESET = 3e-6           # reset held this long after VDD is up
BITS = [f"DOUT{k}" for k in range(9, -1, -1)]
SETTLE = 2e-9          # residue read this long before the comparator's clock edge


def deck(vin, comp_off=False, frames=3, cmode=0.6):
    """A whole-ADC run from all nodes at 0 V (uic): VDD ramps, reset is released 3 us after it, then
    `frames` conversions of a held differential input.

    The datasheet asks for 10 us of reset. The bench releases it sooner, which leaves the bias less
    time to start, to halve the CPU time of each run."""
    release = RAMP + RESET
    stop = release + (frames + 0.5) * FRAME + 4 * CYCLE
    dout = " ".join(BITS)
    lines = [
        f"quesar whole ADC, held input {vin:+.4f} V, compensation {'off' if comp_off else 'on'}",
        f".include {COSIM}",
        f".include {ROOT / 'cells' / 'quesar_adc.spice'}",
        "",
        "* SUPPLIES AND REFERENCE",
        f"VDD VDD 0 pwl(0 0 {RAMP} {{vdd}})",
        f"VDDD VDDD 0 pwl(0 0 {RAMP} {{vdd}})",
        "VREFS VREFS 0 {vref}",
        "RREF VREFS VREF 1k",
        "",
        "* INPUT",
        f"VIP IP 0 {cmode + vin / 2:.6f}",
        f"VIN IN 0 {cmode - vin / 2:.6f}",
        "RIP IP VINP 100",
        "RIN IN VINN 100",
        "",
        "* CLOCK, RESET AND MODE through kit buffers",
        f"VCLK CLKS 0 pulse(0 {{vdd}} {CYCLE / 2} 100p 100p {CYCLE / 2 - 100e-12} {CYCLE})",
        f"VRST RSTS 0 pwl(0 0 {release} 0 {release + 50e-12} {{vdd}})",
        f"VMODE MODES 0 {'{vdd}' if comp_off else '0'}",
        "XBCLK CLK CLKS VDD 0 sg13g2_buf_4",
        "XBRST RST_N RSTS VDD 0 sg13g2_buf_1",
        "XBMODE COMP_OFF MODES VDD 0 sg13g2_buf_1",
        "",
        "* ADC",
        f"XADC VDD VDDD 0 VREF VINP VINN CLK RST_N COMP_OFF PCD {dout} DRDY quesar_adc",
        "",
        "* output loads",
    ]
    lines += [f"CL{name} {name} 0 10f" for name in BITS + ["DRDY", "PCD"]]
    saves = " ".join(f"v({name})" for name in BITS + ["DRDY", "PCD", "xadc.vdec", "xadc.trk", "xadc.topp", "xadc.topn"])
    lines += [
        "",
        ".control",
        f"save {saves}",
        f"tran 1n {stop} uic",
        f"wrdata frames.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decode(time, columns, vdd):
    """Codes marked by DRDY, the reservoir at each sampling instant, PCD rises, and the
    differential top-plate residue before each decision, from the saved waveforms: ten DOUT bits
    (MSB first), DRDY, PCD, VDEC, TRK, TOPP and TOPN."""
    if len(columns) != 16:
        raise measure.MeasureError(f"expected 16 waveforms, got {len(columns)}")
    bits, drdy, pcd, vdec, trk = columns[:10], columns[10], columns[11], columns[12], columns[13]
    residue = np.asarray(columns[14]) - np.asarray(columns[15])
    half = vdd / 2
    marks = measure.crossings(time, drdy, half)
    codes = []
    for at in marks:
        middle = at + CYCLE / 2
        codes.append(measure.word([measure.sample(time, bit, middle) for bit in bits], half))
    sampling = measure.crossings(time, trk, half, rising=False)
    residues = []
    for at in sampling:
        # decision k is compared at the falling clock edge half a cycle after step k-1 switched
        instants = [at + k * CYCLE + CYCLE / 2 - SETTLE for k in range(11)]
        if instants[-1] <= time[-1]:
            residues.append([measure.sample(time, residue, t) for t in instants])
    return dict(codes=codes, drdy=marks, sampling=sampling, residues=residues,
                samples=[measure.sample(time, vdec, at) for at in sampling],
                pcd=measure.crossings(time, pcd, half))


def published(folder, vdd):
    path = folder / "frames.txt"
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != 32:
        raise SimulationError(f"{path}: unexpected shape {data.shape}")
    return decode(data[:, 0], [data[:, 2 * k + 1] for k in range(16)], vdd)
