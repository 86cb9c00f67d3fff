import re

from .frontdeck import CONTROLS, CYCLE, FRONT_END, HALF, LOADS, MAX_STEP, RAMP_COUPLING, _complement, _pwl

# The block's DAC state sets steps 1, 2, 5 and 9 to one side, and only step 2's element gives a
# lead, of about 172 mV at the top plates (the step before decision 3). Leads of 22 and 2.7 mV
# (steps 5 and 9) moved the trip point by at most 0.19 mV at any corner, so they were dropped to
# halve the CPU of these runs.
STEPS = (2, 5, 9)
LEADS = (2,)
WINDOW = 0.7                # volts at the offset sources each way, about 4 mV differential
LEAD = 0.085                # volts at the sources, about 0.5 mV: one step of the trip-point ramp
TRIALS = 5                  # bisection to about 0.25 mV
WARM = 2                    # evaluations before the first pair, so the latch and plates run as in a conversion
SAMPLED = 5e-9             # the operating point is taken in tracking, so that every middle node has its level
START = 40e-9
SETTLE = 2e-9               # residue read this long before the comparator's clock edge
END = 1e-3                  # past the run
BLOCKS = {"below": False, "above": True}   # run name suffix: leads of that side, P higher when True


def control(step, higher):
    """DAC control of a step's element: X for a P-higher decision (the residue moves down), Y for N."""
    if step <= 8:
        return f"{'DX' if higher else 'DY'}{8 - step}"
    return f"{'MX' if higher else 'MY'}{10 - step}"


def held(higher):
    """DAC state of a block: step 1 and every toggled element set to one side, as after a run of
    decisions of that sign (imbalance of about -0.78 below, +0.78 above)."""
    return [control(1, higher)] + [control(step, higher) for step in STEPS]


def pairs(higher):
    """(name, control cleared over the lead evaluation) of each pair of a block. The reference pair
    leads by one ramp step below, as the slow trip-point ramp does; the others lead by a DAC step."""
    side = "above" if higher else "below"
    return [("reference", None)] + [(f"{side}{step}", control(step, higher)) for step in LEADS]


def edge(cycle):
    return START + cycle * CYCLE


def lead_cycle(index):
    return WARM + 2 * index


def read_instant(cycle):
    return edge(cycle) + HALF - SETTLE


def decision_instant(cycle):
    return edge(cycle + 1) - 1e-9


def stop_time(count):
    return edge(WARM + 2 * count) + 1e-9


def _offset_points(sign, count):
    """PWL of an offset source: zero except over each pair's evaluations, where the control
    section's levels apply (lead{k} over the lead, small{k} over the small one)."""
    points = ["0 0"]
    for index in range(count):
        lead, small = lead_cycle(index), lead_cycle(index) + 1
        if index == 0:
            points.append(f"{edge(lead):.6e} 0")
        points += [f"{edge(lead) + 1e-9:.6e} $&{sign}lead{index}",
                   f"{edge(small):.6e} $&{sign}lead{index}", f"{edge(small) + 1e-9:.6e} $&{sign}small{index}",
                   f"{edge(small + 1):.6e} $&{sign}small{index}"]
        points.append(f"{edge(small + 1) + 1e-9:.6e} 0")
    return " ".join(points)


def deck(common, higher):
    """The comparator on the ADC's own top-plate loads (both DAC and aux arrays, sampling switches
    and share cells, all held), clocked at the conversion rate, with the DAC in the block's state.
    Each pair of evaluations is a lead followed by a small one near the trip point, whose residue is
    found by bisection over TRIALS transient runs, all pairs at once. A lead clears one element for
    one cycle, so its residue is one DAC step away, and the small evaluation follows the element's
    set as in a conversion. Every trial starts from an operating point taken in tracking."""
    chosen = pairs(higher)
    count = len(chosen)
    cleared = {name: index for index, (_, name) in enumerate(chosen) if name}
    spans = {name: [] for name in CONTROLS + ["TRK", "TRKB", "SHR", "CLKC"]}
    spans["TRK"].append((0.0, SAMPLED))
    spans["TRKB"].append((SAMPLED, END))
    for name in held(higher):
        if name in cleared:
            lead = lead_cycle(cleared[name])
            spans[name] += [(0.0, edge(lead)), (edge(lead + 1), END)]
        else:
            spans[name].append((0.0, END))
    spans["CLKC"] += [(edge(k) + HALF, edge(k + 1)) for k in range(WARM + 2 * count)]

    lines = [
        f"quesar comparator trip point after a large or small previous decision, {'P' if higher else 'N'} higher",
        "",
        "* SUPPLIES AND RESERVOIR",
        "* Through 100 k the reservoir drifted by several millivolts over a trial in the unbalanced",
        "* states, which moved the residues out of the bisection window.",
        "VDD VDD 0 {vdd}",
        "VDECS VDECS 0 {vref}",
        "RDEC VDECS VDEC 1k",
        "XCDEC VDEC 0 quesar_cdec",
        "",
        "* INPUT, tracked up to SAMPLED",
        f"VIP IP 0 {common:.6f}",
        f"VIN IN 0 {common:.6f}",
        "RIP IP VINP 100",
        "RIN IN VINN 100",
        "",
        "* OPERATING POINT, bench only",
        "* At ss_cold no stepping found the operating point, not even in tracking, where the switch",
        "* gate sits a threshold below VDD and leaves the plates to leakage. A 1 Tohm shunt on every",
        "* node lets it converge, and 10 Gohm from the input sets the plates; over a trial of 0.35 us",
        "* either moves a plate by well under a microvolt.",
        ".option rshunt=1e12",
        "RHOLDP IP TOPP 10g",
        "RHOLDN IN TOPN 10g",
        "",
        "* CONTROLS",
    ]
    for name in ["TRK", "TRKB", "SHR", "CLKC"] + CONTROLS:
        lines.append(f"VS{name} S{name} 0 {_pwl(_complement(spans[name]))}")
        lines.append(f"XI{name} {name} S{name} VDD 0 sg13g2_inv_1")
    lines += [
        "",
        "* FRONT END",
        *FRONT_END,
        ".ic v(OUTP)=0",
        "",
        "* LOGIC INPUTS AND WIRE LOADS",
        "XROUTP ROUTP OUTP VDD 0 sg13g2_buf_1",
        "XROUTN ROUTN OUTN VDD 0 sg13g2_buf_1",
    ]
    lines += [f"CW{name} {name} 0 {value}" for name, value in LOADS.items()
              if name in CONTROLS or name in ("TRK", "TRKB", "SHR", "CLKC", "OUTP", "OUTN")]
    lines += [
        "",
        "* OFFSETS, bench only",
        "* levels set by the control section before every trial",
        "VOFFP OFFP 0 0",
        "VOFFN OFFN 0 0",
        f"COFFP OFFP TOPP {RAMP_COUPLING:.3e}",
        f"COFFN OFFN TOPN {RAMP_COUPLING:.3e}",
        "",
        ".control",
        "save v(TOPP) v(TOPN) v(OUTP) v(OUTN)",
        "setplot const",
        f"let low = vector({count}) * 0 - {WINDOW}",
        f"let high = vector({count}) * 0 + {WINDOW}",
        f"let took = vector({count})",
        "let trial = 0",
        f"while trial < {TRIALS}",
        "  let guess = (low + high) / 2",
    ]
    for index, (_, name) in enumerate(chosen):
        lead = f"guess[{index}] - {LEAD}" if name is None else "0"
        lines += [f"  let small{index} = guess[{index}]", f"  let minussmall{index} = -small{index}",
                  f"  let lead{index} = {lead}", f"  let minuslead{index} = -lead{index}"]
    lines += [
        f"  alter @VOFFP[pwl] = [ {_offset_points('', count)} ]",
        f"  alter @VOFFN[pwl] = [ {_offset_points('minus', count)} ]",
        f"  tran 1n {stop_time(count):.6e} 0 {MAX_STEP:.0e}",
        "  set tplot = $curplot",
        "  let residue = v(TOPP) - v(TOPN)",
        "  let decided = v(OUTP) - v(OUTN)",
    ]
    for index in range(count):
        lead, small = lead_cycle(index), lead_cycle(index) + 1
        lines += [f"  meas tran lr{index} find residue at={read_instant(lead):.6e}",
                  f"  meas tran sr{index} find residue at={read_instant(small):.6e}",
                  f"  meas tran sd{index} find decided at={decision_instant(small):.6e}"]
    lines.append("  setplot const")
    for index in range(count):
        lines += [f"  let lr{index} = {{$tplot}}.lr{index}", f"  let sr{index} = {{$tplot}}.sr{index}",
                  f"  let sd{index} = {{$tplot}}.sd{index}",
                  f"  echo memory trial $&trial pair {index} lead $&lr{index} small $&sr{index} decision $&sd{index}",
                  f"  let took[{index}] = sd{index} gt 0"]
    lines += [
        "  let high = took * guess + (1 - took) * high",
        "  let low = (1 - took) * guess + took * low",
        "  destroy $tplot",
        "  let trial = trial + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^memory trial (\S+) pair (\d+) lead (\S+) small (\S+) decision (\S+)\s*$")


def trials(output):
    """(pair, lead residue, small residue, decision) of every trial from a run's output."""
    found = []
    for line in output.splitlines():
        if not line.startswith("memory "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed memory line: {line!r}")
        found.append((int(match.group(2)), float(match.group(3)), float(match.group(4)), float(match.group(5))))
    return found
