"""Datasheet plots from a signoff run of signoff/quesar.toml. Needs matplotlib, which CI does not
install: python3 -m pip install -r requirements-plots.txt."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar import linearity, spectrum  # noqa: E402
from quesar_sim import whole  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def codes(runs, out):
    """Circuit code less model code for every published frame of dc_codes and sweep."""
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for marker, corner in zip("osd", CORNERS):
        for name in ("dc_codes", "sweep"):
            path = runs / name / corner / f"{name}.json"
            if not path.exists():
                continue
            table = json.loads(path.read_text())
            points = [(frame["input"], frame["circuit"] - frame["model"])
                      for run in table["runs"] for frame in run["frames"] if frame["circuit"] is not None]
            x, y = zip(*points)
            axis.scatter(x, y, marker=marker, label=f"{name}, {corner}", alpha=0.7)
    axis.axhspan(-1.5, 1.5, color="0.9", zorder=0, label="limit")
    axis.set_xlabel("held differential input (V)")
    axis.set_ylabel("circuit - model (LSB)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def reservoir(run, vdd, out):
    """VDEC and TRK over the frames of one whole-ADC run."""
    data = np.loadtxt(run / "frames.txt")
    column = lambda name: data[:, 2 * whole.SAVED.index(name) + 1]
    time, vdec, trk = data[:, 0] * 1e6, column("xadc.vdec"), column("xadc.trk")
    start = whole.first_frame(whole.FULL_RESET)
    keep = time > start * 1e6 - 0.2
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time[keep], vdec[keep] * 1e3, label="VDEC")
    axis.axhline(800, color="0.5", linestyle=":", label="VREF")
    axis.set_ylim(740, 830)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VDEC (mV)")
    twin = axis.twinx()
    twin.plot(time[keep], trk[keep] / vdd, color="0.7", linewidth=0.8, label="TRK")
    twin.set_yticks([])
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def spectra(runs, out, cycles=1999):
    """The model's spectra with and without compensation at the corner of the lowest SNDR."""
    found = {}
    for corner in CORNERS:
        folder = runs / "model" / corner
        if (folder / "codes_on.txt").exists():
            on, off = np.loadtxt(folder / "codes_on.txt"), np.loadtxt(folder / "codes_off.txt")
            found[corner] = (spectrum.analyse(on, cycles)["sndr_db"], on, off)
    if not found:
        raise SystemExit(f"{runs / 'model'}: no model records")
    corner = min(found, key=lambda name: found[name][0])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for codes, label, width in ((found[corner][2], "COMP_OFF high", 0.6), (found[corner][1], "compensated", 0.8)):
        record = codes - codes.mean()
        power = np.abs(np.fft.rfft(record)) ** 2
        power = power / power.max()
        frequency = np.arange(len(power)) / len(record) * 1e3
        axis.plot(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=width, label=label)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dB below the carrier")
    axis.set_title(f"model, {corner}, 4096 points, -1 dBFS", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def static_linearity(runs, out):
    """DNL and INL of the model at each corner from the static ramp that the model bench converts
    (16 points per LSB, compensation on, no noise, the main record's capacitor mismatch draw)."""
    found = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "static_codes.txt"
        if path.exists():
            found[corner] = np.loadtxt(path).astype(int)
    if not found:
        raise SystemExit(f"{runs / 'model'}: no static ramp")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for corner, codes in found.items():
        dnl, inl = linearity.histogram(codes)
        levels = np.arange(1, 1023)
        top.plot(levels, dnl, linewidth=0.6, label=f"{corner}, worst {linearity.worst(dnl):+.2f}")
        bottom.plot(levels, inl, linewidth=0.8, label=f"{corner}, worst {linearity.worst(inl):+.2f}")
        missing = [int(code) for code in levels[dnl <= -1 + 1e-9]]
        print(f"{corner}: DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB, "
              f"missing codes {missing}")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("model, static ramp of 16 points per LSB, capacitor mismatch seed fixed", fontsize=9)
    top.legend(fontsize=7, ncol=3)
    bottom.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="plots for the datasheet from a signoff run of signoff/quesar.toml")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "quesar" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    codes(runs, out / "codes_vs_model.png")
    reservoir(runs / "dc_codes" / "tt" / "adc", 1.2, out / "vdec_frames_tt.png")
    spectra(runs, out / "spectrum_model.png")
    static_linearity(runs, out / "linearity_model.png")


if __name__ == "__main__":
    main()
