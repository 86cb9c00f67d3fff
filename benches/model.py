import math
import os
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import oppoint  # noqa: E402
from quesar import adc, errors, linearity, spectrum, weights  # noqa: E402
from quesar_sim import characterize, netlist, runner, slots  # noqa: E402

POINTS = 4096
RATE = 1e6
CYCLES = 1999                # 1999/4096 MHz, near Nyquist
LEVEL_DBFS = -1.0
FULL_SCALE = 1.6             # volts peak to peak, differential
LSB = FULL_SCALE / 1024
SEED = 7                     # the model's own draws: noise and capacitor mismatch
SEEDS = tuple(range(101, 121))   # capacitor mismatch draws of the seed study, noise as in the main record
SEED_POINTS, SEED_CYCLES = 1024, 499   # 487.3 kHz: a quarter of the main record's length, near Nyquist
HARMONICS = 50               # distortion term: harmonics 2 to 50
RAMP_PER_LSB = 16
RAMP_SPAN = 1.06             # the DAC's range is about 3 % wider than full scale, so the ramp overdrives both ends
DROOPS = (0.025, 0.035)      # about a converted frame's 30 mV; at 45 mV the deck lost its op at ss_cold
DECKS = ROOT / "benches"


def reservoir_deck(droop, simulated):
    text = (DECKS / "vdec.sp").read_text()
    if ".param droop=0.03" not in text:
        raise runner.SimulationError("benches/vdec.sp: no '.param droop=0.03' line to set")
    return oppoint.resolve(text.replace(".param droop=0.03", f".param droop={droop}"), simulated)


def block_jobs(setup, base):
    simulated = netlist.read(setup.netlists)
    jobs = characterize.jobs(setup, base)
    jobs += [(f"reservoir_{k}", reservoir_deck(droop, simulated), ()) for k, droop in enumerate(DROOPS)]
    jobs += [("noise_comparator", oppoint.resolve((DECKS / "blocks" / "comp_noise.sp").read_text(), simulated), ()),
             ("noise_detector", oppoint.resolve((DECKS / "blocks" / "det_noise.sp").read_text(), simulated), ())]
    return jobs


def vdec_after(droop, level, reference, slope):
    return level + slope * (droop - reference)


def reservoir_law(notes, outputs):
    """VDEC at the sampling instant against the droop that its recharge made up: the clocked block's
    level after a converted frame, moved by the slope of the two reservoir decks."""
    offsets = [runner.figures(outputs[f"reservoir_{k}"])["offset_mv"] * 1e-3 for k in range(len(DROOPS))]
    slope = (offsets[1] - offsets[0]) / (DROOPS[1] - DROOPS[0])
    reservoir = notes["reservoir"]
    return slope, partial(vdec_after, level=reservoir["after"], reference=reservoir["droop"], slope=slope)


def record(model, sigmas, compensate, after_droop, first, vref, points=POINTS, cycles=CYCLES):
    """Codes of the coherent sine, with every noise source drawn from the fixed seed. The record
    runs in one of the simulation slots, as a deck does."""
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    inputs = spectrum.sine_input(points, cycles, amplitude)
    noise = errors.Noise(np.random.default_rng(SEED), *sigmas) if sigmas else None
    with slots.slot():
        runs, _ = adc.frames(model, [(float(v), compensate) for v in inputs], first, after_droop, vref,
                             noise=noise)
    return np.array([run.code for run in runs], dtype=float)


def seed_record(fitted, coefficient, cap, sigmas, after_droop, first, vref, seed):
    """SNDR and SFDR with compensation of one capacitor mismatch draw, from a record of SEED_POINTS."""
    drawn = errors.mismatch(fitted, coefficient, np.random.default_rng(seed), cap)
    codes = record(replace(fitted, mismatch=drawn), sigmas, True, after_droop, first, vref,
                   points=SEED_POINTS, cycles=SEED_CYCLES)
    found = spectrum.analyse(codes, SEED_CYCLES)
    return found["sndr_db"], found["sfdr_db"]


def ramp_codes(model, vdec, inputs):
    """Codes of part of a slow ramp, compensation on, no noise, in one simulation slot."""
    with slots.slot():
        return [adc.convert(model, 0.6 + v / 2, 0.6 - v / 2, vdec).code for v in inputs]


def main():
    setup = runner.setup()
    base = characterize.base_design(setup)
    jobs = block_jobs(setup, base)
    outputs = dict(zip([name for name, _, _ in jobs], runner.run_many(setup, jobs, 8)))
    fitted, notes = characterize.fit(setup, base, outputs, setup.folder)
    slope, after_droop = reservoir_law(notes, outputs)
    first = notes["reservoir"]["after"]

    # NOISE AND MISMATCH
    comparator = runner.figures(outputs["noise_comparator"])["noise_estimate_worst_uv"] * 1e-6
    detector = runner.figures(outputs["noise_detector"])["noise_estimate_uv"] * 1e-6
    ktc = errors.ktc_sigma(setup.temp, fitted.total_top())
    share = errors.share_sigma(setup.temp, fitted.share + fitted.share_parasitic, fitted.total_top(), notes["gain"])
    coefficient = errors.mim_coefficient(os.environ.get("PDK_ROOT", "/opt/pdk"))
    drawn = errors.mismatch(fitted, coefficient, np.random.default_rng(SEED + 1), setup.cap)
    model = replace(fitted, mismatch=drawn)
    sigmas = (math.hypot(ktc, share), comparator, detector)

    # SPECTRA, SEED STUDY AND STATIC RAMP
    half = setup.vref * RAMP_SPAN
    ramp = np.linspace(-half, half, int(1024 * RAMP_SPAN * RAMP_PER_LSB))
    # the records' workers run below the lead runs' priority, as every deck but those does
    with ProcessPoolExecutor(max_workers=slots.count(), initializer=slots.background) as pool:
        on = pool.submit(record, model, sigmas, True, after_droop, first, setup.vref)
        off = pool.submit(record, model, sigmas, False, after_droop, first, setup.vref)
        seeds = [pool.submit(seed_record, fitted, coefficient, setup.cap, sigmas, after_droop, first, setup.vref, seed)
                 for seed in SEEDS]
        parts = [pool.submit(ramp_codes, model, first, part) for part in np.array_split(ramp, slots.count())]
        codes_on, codes_off = on.result(), off.result()
        seed_results = [future.result() for future in seeds]
        static = [code for part in parts for code in part.result()]
    for name, codes in (("codes_on.txt", codes_on), ("codes_off.txt", codes_off), ("static_codes.txt", static)):
        np.savetxt(setup.folder / name, codes, fmt="%d")
    # the fitted design with its mismatch draw, for studies outside CI
    with open(setup.folder / "model.pickle", "wb") as out:
        pickle.dump(dict(corner=setup.corner, model=model, vdec=first, vref=setup.vref), out)
    with_comp = spectrum.analyse(codes_on, CYCLES)
    without = spectrum.analyse(codes_off, CYCLES)

    # ERROR BUDGET, referred to the differential input
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    gain = notes["gain"]
    signal_rms = math.sqrt(with_comp["signal_power"]) * LSB
    middle = adc.convert(fitted, 0.6, 0.6, first)
    circuit_lsb = abs(middle.residue[1] - middle.residue[0]) / 256 / gain
    distortion = spectrum.analyse(codes_on, CYCLES, HARMONICS)
    terms = {
        "quantization": errors.quantization(circuit_lsb),
        "ktc": ktc,
        "share": share,
        "comparator": comparator / gain,
        "detector": detector / setup.vref * amplitude / math.sqrt(2),
        "distortion": signal_rms * 10 ** (-distortion["thd_db"] / 20),
    }
    terms["sum"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["total"] = signal_rms * 10 ** (-with_comp["sndr_db"] / 20)
    sndr_seeds = [sndr for sndr, _ in seed_results]
    sfdr_seeds = [sfdr for _, sfdr in seed_results]
    dnl, inl = linearity.histogram(static)
    ideal = weights.ideal(fitted, after_droop(notes["reservoir"]["droop"]))
    unit = fitted.split[-1]
    drawn_weights = [(-a.coupling if against else a.coupling) for a, against in zip(fitted.aux, fitted.aux_against)]
    worst_weight = max(abs(i - d) for i, d in zip(ideal, drawn_weights)) / unit

    print(f"model: held input gain {gain:.5f}, top-plate load {notes['top_load'] * 1e15:.2f} fF, "
          f"VDEC at sampling {first * 1e3:.3f} mV after a {notes['reservoir']['droop'] * 1e3:.1f} mV droop, "
          f"moving {slope:+.4f} mV per mV of droop")
    print("model: aux weights in Cu, ideal at this corner / drawn: " + ", ".join(
        f"{j}: {i / unit:+.3f} / {d / unit:+.3f}" for j, (i, d) in enumerate(zip(ideal, drawn_weights))))
    print(f"model: noise sigmas, kT/C {ktc * 1e6:.1f} uV and share capacitors {share * 1e6:.1f} uV on the held input, "
          f"comparator {comparator * 1e6:.1f} uV and "
          f"detector {detector * 1e6:.1f} uV (both estimates from .noise), capacitor mismatch {coefficient * 100:.2f} % "
          "over sqrt(um2) from the kit's model, seed fixed")
    print(f"model: full scale of the circuit {1024 * circuit_lsb:.4f} V differential, which sets the quantization term")
    print(f"model: error terms in uV rms at the input (comparator and detector are estimates, distortion is harmonics "
          f"2 to {HARMONICS}, sum in quadrature beside the record's total): " + ", ".join(
              f"{name} {value * 1e6:.1f}" for name, value in terms.items()))
    print(f"model: {len(SEEDS)} capacitor mismatch draws (seeds {SEEDS[0]} to {SEEDS[-1]}), records of {SEED_POINTS} "
          f"points at bin {SEED_CYCLES}, compensation on: "
          f"SNDR {min(sndr_seeds):.2f} to {max(sndr_seeds):.2f} dB, SFDR {min(sfdr_seeds):.2f} to {max(sfdr_seeds):.2f} dB")
    missing = [int(code) for code in np.nonzero(dnl <= -1 + 1e-9)[0] + 1]
    print(f"model: static ramp of {RAMP_PER_LSB} points per LSB with the main record's mismatch draw, no noise: DNL "
          f"{dnl.min():+.3f} to {dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB, "
          f"missing codes {missing or 'none'}")
    print(f"model: spectrum of {POINTS} points, input at bin {CYCLES} ({CYCLES * RATE / POINTS / 1e3:.1f} kHz), "
          f"{LEVEL_DBFS:.0f} dBFS; largest spur at bin {with_comp['spur_bin']} with compensation, "
          f"{without['spur_bin']} without")
    found = {f"error_{name}_uv": value * 1e6 for name, value in terms.items()}
    found |= dict(aux_weight_error_cu=worst_weight, thd_db=with_comp["thd_db"], sfdr_off_db=without["sfdr_db"],
                  sndr_db=with_comp["sndr_db"], sfdr_db=with_comp["sfdr_db"],
                  sfdr_gain_db=with_comp["sfdr_db"] - without["sfdr_db"],
                  sndr_seed_worst_db=min(sndr_seeds), sndr_seed_median_db=float(np.median(sndr_seeds)),
                  sfdr_seed_worst_db=min(sfdr_seeds), sfdr_seed_median_db=float(np.median(sfdr_seeds)),
                  inl_lsb=float(np.max(np.abs(inl))), dnl_min_lsb=float(dnl.min()), missing_codes=len(missing))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    runner.command(main, "model")
