from quesar.table import AUX_CASES, aux_value

CYCLE = 31.25e-9
HALF = CYCLE / 2
EDGE = 50e-12
START = 0.5e-6             # cycle 0 of the characterised frame, reservoir charged in its tracking
# Cycle 31 of a charging phase from empty, which ends three cycles before the frame. From 0.25 us
# the bias had not settled when ARM rose: VDEC from empty came out 10 mV low at tt. read_front
# refuses a run in which CHG is still high at the end of the phase. With the pre-charger's boost
# from empty CHG falls by 1.41 us at ss_cold, so the phase ends 36 cycles on, at 1.53 us.
CHARGE_FROM = 0.5e-6
CHARGED_START = CHARGE_FROM + 36 * CYCLE
FRAME_LENGTH = 32 * CYCLE
RAMP_COUPLING = 2e-15       # bench capacitor from each ramp source to its top plate

CONTROLS = ([f"DX{b}" for b in range(7, -1, -1)] + [f"DY{b}" for b in range(7, -1, -1)]
            + ["MX1", "MX0", "MY1", "MY0"] + [f"AX{b}" for b in range(12, -1, -1)]
            + [f"AY{b}" for b in range(12, -1, -1)])
TIMING = ["TRK", "TRKB", "ARM", "DETEN", "SHR", "CLKC", "DIS"]

# wire loads of the top cell on the nets that this deck drives
LOADS = {**{name: "6f" for name in CONTROLS}, "TRK": "12f", "TRKB": "12f", "SHR": "6f", "CLKC": "5f",
         "OUTP": "4f", "OUTN": "4f", "CHG": "3f", "ARM": "4f", "DETEN": "4f", "DIS": "4f", "IB": "5f",
         "VREF": "10f"}

# Largest time step. In the quiet stretches of tracking the default of 1 ns set the count of
# points; 4 ns moved a clocked block frame's residues by at most 2 uV and took 17 % off its CPU
# time (ss_cold, by hand from the signoff sim deck). 8 ns took 8 % more off in one deck by hand,
# but in the next CI run a block frame at tt and the whole-ADC run at ff_hot stopped on "timestep
# too small", so the limit is back at 4 ns (doc/failures/ci.md).
MAX_STEP = 4e-9



def _side(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


# sampling switches, share cells, DAC and aux arrays and comparator, as the ADC wires them
FRONT_END = [
    "XSWP VINP TOPP TRK TRKB VDD 0 quesar_bootsw",
    "XSWN VINN TOPN TRK TRKB VDD 0 quesar_bootsw",
    "XSHP TOPP SHR TRK TRKB VDD 0 quesar_share",
    "XSHN TOPN SHR TRK TRKB VDD 0 quesar_share",
    f"XDACP TOPP VDEC VDD 0 TRK TRKB {_side('DX', 8)} {_side('DY', 8)} MX1 MX0 quesar_cdac",
    f"XDACN TOPN VDEC VDD 0 TRK TRKB {_side('DY', 8)} {_side('DX', 8)} MY1 MY0 quesar_cdac",
    f"XAUXP TOPP VDEC VDD 0 TRK TRKB {_side('AX', len(AUX_CASES))} {_side('AY', len(AUX_CASES))} quesar_auxdac",
    f"XAUXN TOPN VDEC VDD 0 TRK TRKB {_side('AY', len(AUX_CASES))} {_side('AX', len(AUX_CASES))} quesar_auxdac",
    "XCMP TOPP TOPN CLKC OUTP OUTN VDD 0 quesar_comp",
]

def _pwl(spans):
    """PWL text of a logic level that is high over each (start, stop) span, in units of {vdd}."""
    points = []
    for start, stop in spans:
        if start <= 0:
            points += ["0 {vdd}"]
        else:
            points += [f"{start:.9e} 0", f"{start + EDGE:.9e} {{vdd}}"]
        points += [f"{stop:.9e} {{vdd}}", f"{stop + EDGE:.9e} 0"]
    if not points or not points[0].startswith("0 "):
        points.insert(0, "0 0")
    return "pwl(" + " ".join(points) + ")"


def stop_time(extra, start=START):
    return start + (31 + extra) * CYCLE


def next_frame(extra):
    """Cycle, counted from the frame's start, at which a following frame starts after the extra clocks."""
    return 32 + extra


def schedule(bits, aux_against, compensate=True, clocked=True, extra=0, again=False, charged=False):
    """High spans of every control for one frame whose decisions are forced to `bits` (1: P higher),
    with `extra` more comparator clocks after the last decision. With `again`, the DAC returns to
    rest and a second tracking phase with its recharge follows, up to its sampling instant. With
    `charged`, the reservoir is first charged from empty in a long phase of its own, with the
    switches held, so that the frame starts from VDEC at VREF at every corner."""
    start = CHARGED_START if charged else START
    edge = lambda cycle: start + cycle * CYCLE
    following = next_frame(extra)
    end = edge(following) if again else stop_time(extra, start) + CYCLE
    spans = {name: [] for name in CONTROLS + TIMING}
    spans["TRK"].append((edge(0), edge(20)))
    spans["TRKB"] += [(0.0, edge(0)), (edge(20), end)]
    spans["ARM"].append((edge(1), edge(20)))
    spans["DETEN"].append((edge(-1), edge(20)))
    if charged:
        spans["ARM"].insert(0, (CHARGE_FROM + 2 * CYCLE, edge(-3)))
        spans["DETEN"].insert(0, (CHARGE_FROM, edge(-3)))
    if again:
        spans["TRK"].append((edge(following), edge(following + 20)))
        spans["TRKB"].append((edge(following + 20), edge(following + 21)))
        spans["ARM"].append((edge(following + 1), edge(following + 20)))
        spans["DETEN"].append((edge(following - 1), edge(following + 20)))
    spans["SHR"].append((edge(20), edge(20) + HALF))
    if clocked:
        spans["CLKC"] += [(edge(19 + k) + HALF, edge(20 + k)) for k in range(1, 12 + extra)]
    for step in range(1, 11):
        higher = bits[step - 1]
        if step <= 8:
            name = f"{'DX' if higher else 'DY'}{8 - step}"
        else:
            name = f"{'MX' if higher else 'MY'}{10 - step}"
        spans[name].append((edge(20 + step), end))
        value = aux_value(step, bits) if compensate else None
        if value is not None:
            against = aux_against[value]
            side = ("AY" if against else "AX") if higher else ("AX" if against else "AY")
            spans[f"{side}{value}"].append((edge(20 + step), end))
    return spans


def deck(vin, bits, aux_against, compensate=True, cmode=0.6, title=None, clocked=True,
         extra=0, ramp=(0.0, 0.0), stop=None, again=False, charged=False):
    """The front end of one side pair with its real reservoir, clocked as in the ADC, for one frame
    whose decisions are forced. Every control comes from a kit inverter, as the logic's pins do.

    With `extra` clocks after the last decision, a differential ramp from ramp[0] to ramp[1] volts
    (source level) is coupled into the top plates through bench capacitors over those clocks, so
    that the decisions show the comparator's trip point in the frame's final DAC state. With
    `again`, a second tracking phase follows up to its sampling instant."""
    spans = schedule(bits, aux_against, compensate, clocked, extra, again, charged)
    start = CHARGED_START if charged else START
    if again:
        stop = start + (next_frame(extra) + 20) * CYCLE + 5e-9
    stop = stop or stop_time(extra, start)
    lines = [
        title or f"quesar front end clocked, held input {vin:+.4f} V, decisions {''.join(map(str, bits))}",
        "",
        "* SUPPLIES AND REFERENCE",
        "VDD VDD 0 pwl(0 0 200n {vdd})",
        "VREFS VREFS 0 {vref}",
        "RREF VREFS VREF 1k",
        "",
        "* INPUT",
        f"VIP IP 0 {cmode + vin / 2:.6f}",
        f"VIN IN 0 {cmode - vin / 2:.6f}",
        "RIP IP VINP 100",
        "RIN IN VINN 100",
        "",
        "* CONTROLS",
    ]
    for name in TIMING + CONTROLS:
        # each source is the complement, since a kit inverter drives the pin
        lines.append(f"VS{name} S{name} 0 {_pwl(_complement(spans[name]))}")
        lines.append(f"XI{name} {name} S{name} VDD 0 sg13g2_inv_1")
    lines += [
        "",
        "* FRONT END",
        *FRONT_END,
        "",
        "* RESERVOIR",
        "XCDEC VDEC 0 quesar_cdec",
        "XPRE VDD 0 VDEC CHG IB BRDY DIS quesar_precharge",
        "XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet",
        "",
        "* LOGIC INPUTS AND WIRE LOADS",
        "XROUTP ROUTP OUTP VDD 0 sg13g2_buf_1",
        "XROUTN ROUTN OUTN VDD 0 sg13g2_buf_1",
        "XRPCD RPCD PCD VDD 0 sg13g2_buf_1",
    ]
    lines += [f"CW{name} {name} 0 {value}" for name, value in LOADS.items()]
    if extra:
        begin, end = start + 31 * CYCLE, stop_time(extra, start)
        low, high = ramp
        points = lambda sign: (f"0 0 {begin + 1e-9:.6e} 0 {begin + 5e-9:.6e} {sign * low:.6f} "
                               f"{end:.6e} {sign * high:.6f}")
        lines += [
            "",
            "* TRIP-POINT RAMP, bench only",
            f"VRAMPP RAMPP 0 pwl({points(1)})",
            f"VRAMPN RAMPN 0 pwl({points(-1)})",
            f"CRAMPP RAMPP TOPP {RAMP_COUPLING:.3e}",
            f"CRAMPN RAMPN TOPN {RAMP_COUPLING:.3e}",
        ]
    lines += [
        "",
        ".control",
        "save v(TOPP) v(TOPN) v(VDEC) v(TRK) v(OUTP) v(OUTN) v(CLKC) v(CHG)",
        f"tran 1n {stop:.6e} 0 {MAX_STEP:.0e} uic",
        "wrdata front.txt v(TOPP) v(TOPN) v(VDEC) v(TRK) v(OUTP) v(OUTN) v(CLKC) v(CHG)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _complement(spans):
    """Low spans turned into the high spans of the complement source, ending past the run."""
    high, cursor = [], 0.0
    for start, stop in sorted(spans):
        if start > cursor:
            high.append((cursor, start))
        cursor = max(cursor, stop)
    high.append((cursor, cursor + 1e-3))
    return high
