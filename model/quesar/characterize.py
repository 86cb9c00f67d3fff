from dataclasses import replace

import numpy as np

from . import adc, design
from .runner import ROOT, SimulationError, figures, run

FRONT_INPUTS = (-0.784, 0.0, 0.784)
RESERVOIR_DROOPS = (0.025, 0.045)


def frontend_job(setup):
    return "char_frontend", (ROOT / "benches" / "char" / "frontend.sp").read_text(), ()


def reservoir_job(setup):
    return "char_reservoir", (ROOT / "benches" / "char" / "reservoir.sp").read_text(), ()


def _need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{what}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def parse_frontend(output):
    found = figures(output)
    table = {"step_charge": abs(_need(found, ["step_charge"], "front end")[0]) / len(FRONT_INPUTS)}
    for k, vin in enumerate(FRONT_INPUTS):
        track, held, cm, step = _need(found, [f"track_diff_{k}", f"held_diff_{k}", f"held_cm_{k}",
                                              f"step_diff_{k}"], "front end")
        table[vin] = dict(track=track, held=held, cm=cm, step=step - held)
    return table


def parse_reservoir(output, vref):
    found = figures(output)
    droop_25, droop_45, empty = _need(found, ["vdec_0", "vdec_1", "vdec_2"], "reservoir")
    pcd = _need(found, ["pcd_ns_0", "pcd_ns_1"], "reservoir")
    return dict(after=(droop_25, droop_45), empty=empty, pcd_ns=pcd, vref_node=found.get("vref_node", vref))


def fit(setup, front, reservoir):
    """The model's design at this corner: netlist capacitors, plus the transistor loads on the top
    plate fitted to the simulated first step, and the simulated front-end transfer."""
    base = design.from_netlist(setup.cap, setup.netlists + [str(ROOT / "cells" / "quesar_cdac.spice"),
                                                            str(ROOT / "cells" / "quesar_auxdac.spice")],
                               vdd=setup.vdd)
    measured = abs(front[0.0]["step"])
    stiff = replace(base, cdec=1.0)

    def first_step(extra):
        trial = replace(stiff, top_parasitic=base.top_parasitic + extra)
        return adc.step_sizes(trial, [1] * 11, setup.vref)[0]

    low, high = 0.0, 200e-15
    if not first_step(low) >= measured >= first_step(high):
        raise SimulationError(f"first step {measured * 1e3:.3f} mV lies outside the model's range")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if first_step(middle) > measured:
            low = middle
        else:
            high = middle
    extra = 0.5 * (low + high)

    # reservoir charge of the first step from a stiff VDEC, model against simulation
    run = adc.convert(replace(stiff, top_parasitic=base.top_parasitic + extra), 0.6, 0.6, setup.vref,
                      forced=[1] * 11)
    model_charge = (run.released - run.vdec[1]) * stiff.cdec

    inputs = np.array(FRONT_INPUTS)
    held = np.array([front[v]["held"] for v in FRONT_INPUTS])

    gain, offset = np.polyfit(inputs, held, 1)
    cm = float(np.mean([front[v]["cm"] for v in FRONT_INPUTS]))
    fitted = replace(base, top_parasitic=base.top_parasitic + extra)
    return fitted, dict(top_mos=extra, step_charge=front["step_charge"], model_step_charge=model_charge,
                        front_gain=gain, front_offset=offset, front_cm=cm,
                        front_residual=float(np.max(np.abs(np.polyval([gain, offset], inputs) - held))))


def vdec_at_sampling(reservoir, droop):
    """VDEC at the sampling instant after a droop, interpolated between the simulated droops."""
    (low, high), (v_low, v_high) = RESERVOIR_DROOPS, reservoir["after"]
    return v_low + (v_high - v_low) * (droop - low) / (high - low)
