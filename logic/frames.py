import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from quesar.table import aux_value  # noqa: E402

PERIOD = 31.25e-9
HALF = PERIOD / 2
EDGE = 50e-12               # source rise and fall time
RELEASE = 100e-9            # rst_n rises between the edges at 78 and 109 ns
SETUP = 3e-9                # comparator decision after the falling edge
WEIGHTS = [512, 256, 128, 64, 32, 16, 8, 8, 4, 2, 1]

OUTPUTS = (["trk", "trkb", "arm", "deten", "shr", "clkc", "dis"]
           + [f"dx{b}" for b in range(7, -1, -1)] + [f"dy{b}" for b in range(7, -1, -1)]
           + ["mx1", "mx0", "my1", "my0"]
           + [f"ax{b}" for b in range(12, -1, -1)] + [f"ay{b}" for b in range(12, -1, -1)]
           + [f"dout{b}" for b in range(9, -1, -1)] + ["drdy"])
INPUTS = ["clk", "rst_n", "comp_off", "outp", "outn", "pcd"]
CONTROLS = ([f"dx{b}" for b in range(8)] + [f"dy{b}" for b in range(8)] + ["mx1", "mx0", "my1", "my0"]
            + [f"ax{b}" for b in range(13)] + [f"ay{b}" for b in range(13)] + ["trk", "trkb", "arm", "deten"])


@dataclass
class Frame:
    decisions: str            # eleven of P, N, U (both high) or 0 (neither)
    comp_off: bool = False
    pcd_cycle: int | None = None


def rtl_aux_against():
    """The AUX_AGAINST default of the RTL, the one place it is set."""
    text = (Path(__file__).resolve().parent.parent / "rtl" / "quesar_ctrl.sv").read_text()
    match = re.search(r"AUX_AGAINST\s*=\s*13'b([01_]+)", text)
    if not match:
        raise SystemExit("AUX_AGAINST default not found in rtl/quesar_ctrl.sv")
    return int(match.group(1).replace("_", ""), 2)


@dataclass
class Scenario:
    frames: list = field(default_factory=lambda: [
        Frame("PNNPPNPNPPN", comp_off=False, pcd_cycle=8),
        Frame("NNPUPN0PNPP", comp_off=True, pcd_cycle=None),
        Frame("NPNPNPNPNPN", comp_off=False, pcd_cycle=15),
    ])
    aux_against: int = field(default_factory=lambda: rtl_aux_against())
    release: float = RELEASE  # rst_n rises here, between two rising edges

    def __post_init__(self):
        gap = (self.release - HALF) % PERIOD
        if self.release <= 0 or min(gap, PERIOD - gap) < 2e-9:
            raise ValueError(f"rst_n must rise between two rising clock edges, not at {self.release * 1e9:.3f} ns")

    @property
    def first_edge(self):
        """Third rising edge after the release: two load the reset synchroniser, and cycle 0 starts at the next."""
        return math.floor((self.release - HALF) / PERIOD) + 3

    def edge(self, n):
        return HALF + n * PERIOD

    def start(self, frame, cycle):
        return self.edge(self.first_edge + 32 * frame + cycle)

    @property
    def stop(self):
        return self.start(len(self.frames), 3)


# STIMULUS
def pwl(points, vdd_name="vdd"):
    text = " ".join(f"{time:.6e} {{{vdd_name}*{level}}}" for time, level in points)
    return f"PWL({text})"


def levels(events, initial=0):
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(events):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def comparator_events(scenario):
    # The comparator's output latch holds each decision until the next one resolves, in the
    # second half of the following cycle, as quesar_comp does.
    outp, outn = [], []
    for index, frame in enumerate(scenario.frames):
        for k, decision in enumerate(frame.decisions, start=1):
            moment = scenario.start(index, 19 + k) + HALF + SETUP
            p, n = {"P": (1, 0), "N": (0, 1), "U": (1, 1), "0": (0, 0)}[decision]
            outp.append((moment, p))
            outn.append((moment, n))
    return levels(outp), levels(outn)


def comp_off_events(scenario):
    # the pin is changed in cycle 10 of the frame before the one that takes it
    events = []
    for index, frame in enumerate(scenario.frames):
        time = scenario.start(index - 1, 10) + 7e-9 if index else 1e-9
        events.append((time, int(frame.comp_off)))
    return levels(events)


def pcd_events(scenario):
    events = []
    for index, frame in enumerate(scenario.frames):
        if frame.pcd_cycle is not None:
            events += [(scenario.start(index, frame.pcd_cycle) + 10e-9, 1),
                       (scenario.start(index, 20) + 2e-9, 0)]
    return levels(events)


def sources(scenario):
    outp, outn = comparator_events(scenario)
    return {
        "rst_n": pwl(levels([(scenario.release, 1)])),
        "comp_off": pwl(comp_off_events(scenario)),
        "outp": pwl(outp),
        "outn": pwl(outn),
        "pcd": pwl(pcd_events(scenario)),
    }


# REFERENCE MODEL
def code_of(bits):
    total = sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) - 4
    return min(max(total, 0), 1023)


def expected(scenario):
    """Expected output levels at the quarter points of every cycle, as (time, {name: level})."""
    samples = []
    sync = [0, 0]
    started = False
    cycle = 31
    frame_index = -1
    frame_comp = 0
    pcd_meta = pcd_seen = 0
    x = [0] * 11
    y = [0] * 10
    ax = [0] * 13
    ay = [0] * 13
    dout = drdy = 0

    def value_at(events, time):
        level = events[0][1]
        for moment, new in events:
            if moment <= time:
                level = new
        return level

    outp_events, outn_events = comparator_events(scenario)
    comp_events = comp_off_events(scenario)
    pcd_list = pcd_events(scenario)

    last_edge = scenario.first_edge + 32 * len(scenario.frames) + 3
    for n in range(last_edge):
        time = scenario.edge(n)
        before = time - 1e-12
        reset = before < scenario.release
        run = sync[1]
        # comp_off goes through two falling-edge flops
        comp_late = value_at(comp_events, time - HALF - PERIOD - 1e-12)
        if reset:
            sync = [0, 0]
        else:
            sync = [1, sync[0]]
            drdy = 0
            if run:
                cycle = (cycle + 1) % 32
                if cycle == 0:
                    frame_index += 1
                    dout = code_of(x)
                    drdy = pcd_seen
                    frame_comp = comp_late
                    x, y, ax, ay = [0] * 11, [0] * 10, [0] * 13, [0] * 13
                    started = True
                if cycle == 20:
                    pcd_meta = value_at(pcd_list, before)
                if cycle == 21:
                    pcd_seen = pcd_meta
                if cycle >= 21:
                    k = cycle - 20
                    outp = value_at(outp_events, before)
                    outn = value_at(outn_events, before)
                    p, q = int(outp and not outn), int(outn and not outp)
                    x[k - 1] = p
                    if k <= 10:
                        y[k - 1] = q
                    j = aux_value(k, x) if k in (2, 3, 4) and not frame_comp else None
                    if j is not None:
                        against = (scenario.aux_against >> j) & 1
                        if p:
                            (ay if against else ax)[j] = 1
                        if q:
                            (ax if against else ay)[j] = 1

        for half in (0, 1):
            levels_now = {name: 0 for name in OUTPUTS}
            levels_now["trkb"] = 1
            levels_now["dis"] = int(not sync[1])
            if started:
                c = cycle
                levels_now.update(trk=int(c <= 19), trkb=int(c > 19), arm=int(1 <= c <= 19),
                                  deten=int(c <= 19 or c == 31), shr=int(c == 20 and half == 0),
                                  clkc=int(20 <= c <= 30 and half == 1))
                for k in range(1, 9):
                    levels_now[f"dx{8 - k}"] = x[k - 1]
                    levels_now[f"dy{8 - k}"] = y[k - 1]
                levels_now.update(mx1=x[8], mx0=x[9], my1=y[8], my0=y[9])
                for j in range(13):
                    levels_now[f"ax{j}"] = ax[j]
                    levels_now[f"ay{j}"] = ay[j]
                for b in range(10):
                    levels_now[f"dout{b}"] = (dout >> b) & 1
                levels_now["drdy"] = drdy
            samples.append((time + (0.25 + 0.5 * half) * PERIOD, levels_now))
    return samples


# WAVEFORM CHECKS
def read_waves(path, names):
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def check(scenario, time, waves, vdd):
    import numpy as np
    faults = []

    # levels at every quarter point
    for moment, wanted in expected(scenario):
        if moment > time[-1]:
            break
        for name, level in wanted.items():
            voltage = float(np.interp(moment, time, waves[name]))
            got = 1 if voltage > 0.9 * vdd else 0 if voltage < 0.1 * vdd else None
            if got != level:
                faults.append(f"{name} is {voltage:.3f} V at {moment * 1e9:.3f} ns, expected {level}")

    # one clean transition per control and frame: each of the 20 % and 80 % levels is crossed
    # at most once each way, so a runt that stays on one side of mid-rail is caught too
    for index in range(len(scenario.frames)):
        begin, end = scenario.start(index, 0) - 1e-9, scenario.start(index + 1, 0) - 1e-9
        window = (time >= begin) & (time < end)
        for name in CONTROLS:
            trace = waves[name][window]
            for fraction in (0.2, 0.8):
                above = trace > fraction * vdd
                rises = int(np.sum(above[1:] & ~above[:-1]))
                falls = int(np.sum(~above[1:] & above[:-1]))
                limit = 2 if (name == "deten" and index == 0) else 1
                if rises > limit or falls > 1:
                    faults.append(f"{name} crosses {fraction:.0%} of VDD {rises} up and {falls} down in frame {index + 1}")
    return faults
