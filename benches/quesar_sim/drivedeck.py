from quesar.measure import MeasureError

# driver sizes of the arrays: (wn, wp, plate units, plate wire load)
SIZES = {
    "64": (1.0, 2.5, 64, 3.2e-15),
    "32": (0.5, 1.25, 32, 1.7e-15),
    "16": (0.3, 0.75, 16, 1.0e-15),
    "1": (0.3, 0.75, 1, 0.35e-15),
}
SET, CLEAR = 20e-9, 60e-9
WINDOW = 30e-9


def deck():
    """Every plate driver of the arrays switches a plate of its own once each way. Every copy has
    its own VDEC source, so the charge it delivers can be integrated alone; the plate's own share
    (its capacitor and its wire load) is read from the top and wire sources."""
    lines = [
        "quesar plate drivers, charge drawn from VDEC per transition",
        "",
        "VDD VDD 0 {vdd}",
        f"VSET SSET 0 pwl(0 {{vdd}} {SET:.4e} {{vdd}} {SET + 50e-12:.4e} 0 {CLEAR:.4e} 0 {CLEAR + 50e-12:.4e} {{vdd}})",
        "XISET SET SSET VDD 0 sg13g2_inv_1",
        "CWSET SET 0 6f",
    ]
    measures = []
    for kind in "AB":
        for name, (wn, wp, units, wire) in SIZES.items():
            tag = f"{kind.lower()}{name}"
            lines.append("")
            lines.append(f"* {kind} driver, {units} Cu plate")
            lines.append(f"VDEC{tag} VDEC{tag} 0 {{vref}}")
            lines.append(f"VTOP{tag} TOP{tag} 0 0.6")
            if kind == "A":
                lines.append(f"XD{tag} SET P{tag} VDEC{tag} 0 quesar_drive_a wn={wn}u wp={wp}u")
            else:
                lines.append(f"XD{tag} SET P{tag} VDD VDEC{tag} 0 quesar_drive_b wn={wn}u wp={wp}u")
            lines.append(f"VW{tag} P{tag} W{tag} 0")
            lines.append(f"CW{tag} W{tag} 0 {wire:.3e}")
            lines += [f"XC{tag}_{k} TOP{tag} P{tag} cap_cmim w=1.14u l=1.15u" for k in range(units)]
            for edge, at in (("set", SET), ("clear", CLEAR)):
                window = f"from={at - 2e-9:.4e} to={at + WINDOW:.4e}"
                measures += [f"meas tran q_{tag}_{edge}_vdec integ i(VDEC{tag}) {window}",
                             f"meas tran q_{tag}_{edge}_top integ i(VTOP{tag}) {window}",
                             f"meas tran q_{tag}_{edge}_wire integ i(VW{tag}) {window}"]
    names = [line.split()[2] for line in measures]
    lines += ["", ".control", "tran 20p 95n"] + measures
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def extra_charge(found, vdec):
    """Charge each driver draws from VDEC beyond what its plate and wiring take, per transition
    (coulombs), keyed by (kind, size, edge). A plate that rises joins VDEC, so the plate's own charge
    is taken off; a plate that falls leaves it, so all that VDEC delivers is extra."""
    missing = [f"q_{kind.lower()}{name}_{edge}_{source}" for kind in "AB" for name in SIZES
               for edge in ("set", "clear") for source in ("vdec", "top", "wire")
               if f"q_{kind.lower()}{name}_{edge}_{source}" not in found]
    if missing:
        raise MeasureError(f"driver block printed no {', '.join(missing[:3])}")
    table = {}
    for kind in "AB":
        for name in SIZES:
            for edge in ("set", "clear"):
                tag = f"q_{kind.lower()}{name}_{edge}"
                delivered = -found[f"{tag}_vdec"]
                plate = found[f"{tag}_top"] + found[f"{tag}_wire"]
                rising = (kind == "A") == (edge == "clear")
                table[(kind, name, edge)] = delivered - plate if rising else delivered
    return table
