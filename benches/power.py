import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "logic"))
import frames  # noqa: E402
from quesar import supply  # noqa: E402
from quesar_sim import characterize, flow, netlist, runner, whole  # noqa: E402
from quesar.table import reconstruct  # noqa: E402

INPUT = 0.2                  # held input near a quarter of full scale from mid-scale
FRAMES = 3                   # the first charges the reservoir from empty; power is taken over the other two
PCD_CYCLE = 3                # pre-charge-done in the logic run, about 50 ns after ARM as in the pcd bench
TRK_DELAY = 5e-9             # TRK passes half the supply about 0.9 ns after the clock source's edge
GATE_DECK = """quesar gate capacitance per area of sg13_lv devices at half the supply
VG G 0 {vdd/2}
XMN 0 G 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VGP GP 0 {vdd/2}
VS S 0 {vdd}
XMP S GP S S sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.control
op
let cn = @n.xmn.nsg13_lv_nmos[cgg] / 1e-11
let cp = @n.xmp.nsg13_lv_pmos[cgg] / 1e-11
echo "nmos_gate_f_per_m2 = $&cn"
echo "pmos_gate_f_per_m2 = $&cp"
.endc
.end
"""


def gate_loads(cells, per_area, bench_load=10e-15):
    """Capacitance on each logic output of quesar_adc: the gates it drives (area times the gate
    capacitance per area) and the wire loads on it, plus the bench's load on the output pins."""
    paths = sorted(cells.glob("*.spice"))
    circuits = netlist.read(paths)
    defaults = {}
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                defaults[words[1]] = dict(w.split("=", 1) for w in words[2:] if "=" in w)
    ports, elements = circuits["quesar_adc"]
    logic = next(words for words in elements if words[0].upper() == "XCTRL")
    outputs = [net for net in logic[1:-1] if net not in ("VDDD", "VSS")][6:]
    loads = {net: (bench_load if net in ports else 0.0) for net in outputs}

    def value(text, params):
        text = text.strip("{}")
        return params[text] if text in params else netlist.number(text)

    def walk(name, mapping, params):
        for words in circuits[name][1]:
            positional = [w for w in words[1:] if "=" not in w]
            assigned = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            nets = [mapping.get(n) for n in positional]
            head = words[0][0].upper()
            if head == "C" and nets[0] in loads and nets[1] == "VSS":
                loads[nets[0]] += netlist.number(positional[2])
            if head != "X" or positional[-1] == "quesar_ctrl":
                continue
            cell = positional[-1]
            if cell in per_area:
                if nets[1] in loads:
                    area = value(assigned["w"], params) * value(assigned["l"], params)
                    loads[nets[1]] += area * per_area[cell]
            elif cell in circuits:
                inner = {key: value(text, params) for key, text in defaults.get(cell, {}).items()}
                inner |= {key: value(text, params) for key, text in assigned.items()}
                wiring = {port: net for port, net in zip(circuits[cell][0], nets[:-1]) if net}
                walk(cell, wiring | {"VSS": "VSS", "0": "VSS"}, inner)

    walk("quesar_adc", {net: net for net in ports + outputs} | {"VSS": "VSS", "0": "VSS"}, {})
    return loads


def routed_netlist(setup):
    """The logic as placed and routed by the OpenROAD flow, with its clock tree, port buffers and
    each net's extracted capacitance, as a SPICE netlist of kit cells. The flow is the one that
    this signoff run shares with the logic_flow bench (quesar_sim/flow.py)."""
    build = setup.folder.resolve()
    try:
        work = flow.routed(build / "flow")
    except flow.FlowError as error:
        raise runner.SimulationError(str(error)) from None
    results = work / "results" / "ihp-sg13g2" / "quesar_ctrl" / "base"
    done = subprocess.run(["make", "-f", str(ROOT / "logic" / "logic.mk"), "routed", f"BUILD={build}",
                           f"RESULTS={results}", f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True)
    (setup.folder / "routed.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise runner.SimulationError(f"the routed netlist was not written: {(done.stdout + done.stderr).strip()[-300:]}")
    return build / "quesar_ctrl_routed.spice"


def logic_deck(scenario, loads, logic, stop):
    stimulus = frames.sources(scenario)
    ports = " ".join(frames.INPUTS + frames.OUTPUTS)
    lines = [
        "quesar logic alone at transistor level, routed, with the whole-ADC run's decisions",
        f".include {logic}",
        "* KLU is kept to transient runs such as this one, because it breaks .noise.",
        ".option klu",
        "",
        "* SUPPLIES AND CLOCK",
        "VDDD VDDD 0 {vdd}",
        "VBENCH VBENCH 0 {vdd}",
        f"VCLK CLKS 0 pulse(0 {{vdd}} {frames.HALF} {frames.EDGE} {frames.EDGE} {frames.HALF - frames.EDGE} {frames.PERIOD})",
        "XBCLK clk CLKS VBENCH 0 sg13g2_buf_4",
        "",
        "* INPUTS",
    ]
    lines += [f"V{name} {name} 0 {text}" for name, text in stimulus.items()]
    lines += ["", "* LOGIC AND ITS LOADS", f"XCTRL {ports} VDDD 0 quesar_ctrl"]
    lines += [f"CL{name} {name.lower()} 0 {loads[name]:.4e}" for name in loads]
    saved = ["trk"] + [name.lower() for name in supply.CONTROL_NAMES]
    lines += [
        "",
        ".control",
        "* The logic's supply current is only averaged, so the default tolerance serves and cuts the run fourfold.",
        "option reltol=1e-3",
        "save i(VDDD) " + " ".join(f"v({name})" for name in saved),
        f"tran 1n {stop:.6e}",
        "wrdata logic.txt i(VDDD) " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    setup = runner.setup()
    if not whole.COSIM.exists():
        raise runner.SimulationError("the d_cosim logic is missing: run 'make logic' first")

    # The logic alone runs beside the whole-ADC run, so it takes its decisions from the netlist
    # model for the same input; the whole-ADC run's own code is printed beside them.
    base = characterize.base_design(setup)
    bits = characterize.forced_bits(base, INPUT, setup.vref)
    decisions = "".join("P" if bit else "N" for bit in bits)
    # The logic has no reservoir to fill and repeats the same frame, so one frame after reset is
    # its window; routed, it costs about 500 s of CPU per simulated us. The run holds one rising
    # clock edge in reset, which is asynchronous, and ends once TRK has risen for the next frame
    # and closed the window. The frame's own code reaches DOUT at the start of the next frame,
    # outside the window: ten pins into 10 fF are about 0.15 pJ against some 50 pJ of logic
    # energy in a frame.
    scenario = frames.Scenario(frames=[frames.Frame(decisions, comp_off=False, pcd_cycle=PCD_CYCLE)],
                               release=frames.RELEASE - 2 * frames.PERIOD)
    stop = scenario.start(len(scenario.frames), 0) + TRK_DELAY
    with ThreadPoolExecutor(max_workers=1) as pool:
        analog = pool.submit(runner.run, setup, "adc", whole.deck([(INPUT, False)] * FRAMES, whole.SHORT_RESET),
                             first=True)
        logic = routed_netlist(setup)
        found = runner.figures(runner.run(setup, "gate", GATE_DECK, lead=True))
        per_area = {"sg13_lv_nmos": found["nmos_gate_f_per_m2"], "sg13_lv_pmos": found["pmos_gate_f_per_m2"]}
        loads = gate_loads(ROOT / "cells", per_area)
        runner.run(setup, "logic", logic_deck(scenario, loads, logic, stop), lead=True)
        analog.result()

    # analog supply of the whole-ADC run, logic as RTL
    data = np.loadtxt(setup.folder / "adc" / "frames.txt")
    time = data[:, 0]
    columns = [data[:, 2 * k + 1] for k in range(len(whole.SAVED) + 1)]
    circuit = whole.decode(time, columns, setup.vdd, FRAMES, whole.SHORT_RESET)
    trk = columns[whole.SAVED.index("xadc.trk")]
    analog_uw = supply.window_power(time, -columns[-1], trk, setup.vdd)
    codes = [code for code in circuit["codes"][1:] if code is not None]
    if len(codes) != FRAMES - 1:
        raise runner.SimulationError("frames 2 and 3 of the whole-ADC run were not both marked")

    found = supply.logic_figures(np.loadtxt(setup.folder / "logic" / "logic.txt"), setup.vdd, first=0, frames=1)
    print(f"stimulus: logic decisions {decisions} (code {reconstruct(bits)}), whole-ADC codes {codes}")
    print(f"analog_uw = {analog_uw:.4g}")
    print(f"logic_uw = {found['logic_uw']:.4g}")
    print(f"total_uw = {analog_uw + found['logic_uw']:.4g}")
    print(f"control_max_rises = {found['control_max_rises']}")


if __name__ == "__main__":
    runner.command(main, "power")
