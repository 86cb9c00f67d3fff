import numpy as np

from quesar import measure
from quesar.table import OFFSET, WEIGHTS

from .frontdeck import MAX_STEP
from .runner import ROOT, load_table

COSIM = ROOT / "build" / "logic" / "quesar_ctrl_cosim.spice"
CYCLE = 31.25e-9
HALF = CYCLE / 2
FRAME = 32 * CYCLE
RAMP = 0.3125e-6
FULL_RESET = 0.5e-6          # reset after VDD is up, in the run that starts from all nodes at 0 V
SHORT_RESET = 0.3125e-6
BITS = [f"DOUT{k}" for k in range(9, -1, -1)]
SETTLE = 2e-9               # residue read this long before the comparator's clock edge
SAVED = BITS + ["DRDY", "PCD", "xadc.vdec", "xadc.trk", "xadc.topp", "xadc.topn", "xadc.outp", "xadc.outn"]


def first_frame(reset):
    """Cycle 0 of the first frame: the reset is released half a cycle after a rising clock edge,
    two edges load the synchroniser, the counter reaches 31 on the next falling edge, and the
    edge after it starts cycle 0."""
    return RAMP + reset + 2.5 * CYCLE


def _levels(times, values, start_value):
    points = [f"0 {start_value}"]
    for at, value in zip(times, values):
        points += [f"{at:.6e} {points[-1].split()[1]}", f"{at + 50e-12:.6e} {value}"]
    return "pwl(" + " ".join(points) + ")"


def deck(sequence, reset, cmode=0.6):
    """A whole-ADC run from all nodes at 0 V (uic): VDD ramps, reset is released `reset` after it,
    then one frame for each (differential input, compensation off) of the sequence. The input moves
    at cycle 2 of its frame, in tracking; COMP_OFF moves at cycle 24 of the frame before, so the
    synchroniser has it by cycle 0."""
    if abs((RAMP + reset) / CYCLE - round((RAMP + reset) / CYCLE)) > 1e-6:
        raise ValueError("ramp and reset must end on a clock period, half a cycle after a rising edge")
    release = RAMP + reset
    start = first_frame(reset)
    # the last code is read half a cycle after DRDY marks it, at cycle 0 of the frame after
    stop = start + len(sequence) * FRAME + CYCLE
    moves = [start + k * FRAME + 2 * CYCLE for k in range(1, len(sequence))]
    modes = [start + k * FRAME - 8 * CYCLE for k in range(1, len(sequence))]
    inputs = [vin for vin, _ in sequence]
    offs = ["{vdd}" if off else "0" for _, off in sequence]
    dout = " ".join(BITS)
    text = " ".join(f"{vin:+.4f}{'/off' if off else ''}" for vin, off in sequence)
    lines = [
        f"quesar whole ADC, held inputs {text} V",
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
        f"VIP IP 0 {_levels(moves, [f'{cmode + v / 2:.6f}' for v in inputs[1:]], f'{cmode + inputs[0] / 2:.6f}')}",
        f"VIN IN 0 {_levels(moves, [f'{cmode - v / 2:.6f}' for v in inputs[1:]], f'{cmode - inputs[0] / 2:.6f}')}",
        "RIP IP VINP 100",
        "RIN IN VINN 100",
        "",
        "* CLOCK, RESET AND MODE",
        "* Reset and mode come through kit buffers on a supply of the bench's own. The clock reaches only",
        "* the logic, which runs as RTL here and senses it with no receiver, so its source sees no load.",
        "* With a kit buffer here and a receiver in the logic, no residue moved by more than 1 uV, but",
        "* the run took 84 % more time points and nearly three times the CPU time.",
        f"VBENCH VBENCH 0 pwl(0 0 {RAMP} {{vdd}})",
        f"VCLK CLKS 0 pulse(0 {{vdd}} {HALF} 100p 100p {HALF - 100e-12} {CYCLE})",
        "RCLK CLKS CLK 100",
        f"VRST RSTS 0 pwl(0 0 {release} 0 {release + 50e-12} {{vdd}})",
        f"VMODE MODES 0 {_levels(modes, offs[1:], offs[0])}",
        "XBRST RST_N RSTS VBENCH 0 sg13g2_buf_1",
        "XBMODE COMP_OFF MODES VBENCH 0 sg13g2_buf_1",
        "",
        "* ADC",
        f"XADC VDD VDDD 0 VREF VINP VINN CLK RST_N COMP_OFF PCD {dout} DRDY quesar_adc",
        "",
        "* output loads",
    ]
    lines += [f"CL{name} {name} 0 10f" for name in BITS + ["DRDY", "PCD"]]
    saves = " ".join(f"v({name})" for name in SAVED)
    lines += [
        "",
        ".control",
        f"save {saves} i(VDD)",
        # ngspice cuts trtol from 7 to 1 once an XSPICE device is present. At 3 the whole-ADC runs
        # take about a fifth less CPU, with residues within 25 uV of those at 1; at 7 the dc_codes
        # run at ff_hot stopped with "timestep too small" (doc/simulation_time.md).
        "set xtrtol=3",
        f"tran 1n {stop:.6e} 0 {MAX_STEP:.0e} uic",
        f"wrdata frames.txt {saves} i(VDD)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bits_from(residue, code):
    """Decisions of a frame from its residues (a P-higher decision moves the residue down) and
    its published code, which gives the last one."""
    bits = [int(residue[k + 1] < residue[k]) for k in range(10)]
    last = code + OFFSET - sum(w * b for w, b in zip(WEIGHTS, bits))
    if last not in (0, 1):
        raise measure.MeasureError(f"code {code} does not follow from the residues' decisions {bits}")
    return bits + [last]


def decode(time, columns, vdd, frames, reset):
    """Per frame: the code that DRDY marked (or None), VDEC at sampling, and the differential
    top-plate residue before each decision, from the saved waveforms."""
    if len(columns) != len(SAVED) + 1:
        raise measure.MeasureError(f"expected {len(SAVED) + 1} waveforms, got {len(columns)}")
    bits, drdy, pcd, vdec, trk = columns[:10], columns[10], columns[11], columns[12], columns[13]
    residue = np.asarray(columns[14]) - np.asarray(columns[15])
    half = vdd / 2
    start = first_frame(reset)
    sampling = measure.crossings(time, trk, half, rising=False)
    expected = [start + k * FRAME + 20 * CYCLE for k in range(frames)]
    if len(sampling) != frames or max(abs(a - b) for a, b in zip(sampling, expected)) > 2e-9:
        raise measure.MeasureError(f"sampling instants {[f'{t * 1e6:.4f}' for t in sampling]} us are not the "
                                   f"frames' cycle 20 ({[f'{t * 1e6:.4f}' for t in expected]} us)")
    marks = measure.crossings(time, drdy, half)
    codes = [None] * frames
    for at in marks:
        frame = round((at - start) / FRAME) - 1
        if not 0 <= frame < frames or abs(at - (start + (frame + 1) * FRAME)) > 3e-9:
            raise measure.MeasureError(f"DRDY at {at * 1e6:.4f} us is not at a frame's cycle 0")
        codes[frame] = measure.word([measure.sample(time, bit, at + HALF) for bit in bits], half)
    residues = [[measure.sample(time, residue, at + k * CYCLE + HALF - SETTLE) for k in range(11)]
                for at in sampling]
    return dict(codes=codes, sampling=sampling, residues=residues,
                samples=[measure.sample(time, vdec, at) for at in sampling],
                pcd=measure.crossings(time, pcd, half))


def published(folder, vdd, frames, reset):
    data = load_table(folder / "frames.txt", 2 * (len(SAVED) + 1))
    return decode(data[:, 0], [data[:, 2 * k + 1] for k in range(len(SAVED) + 1)], vdd, frames, reset)
