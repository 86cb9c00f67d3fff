import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import measure  # noqa: E402

CONTROLS = 32


def figures(data, vdd):
    """Average power of two frames after the first, and the most rising edges of any DAC or aux
    control within one frame, from the columns that power.sp writes."""
    if data.ndim != 2 or data.shape[1] != 2 * (3 + CONTROLS):
        raise measure.MeasureError(f"power.txt has shape {data.shape}")
    time = data[:, 0]
    analog, logic, trk = -data[:, 1], -data[:, 3], data[:, 5]
    controls = [data[:, 2 * k + 7] for k in range(CONTROLS)]
    starts = measure.crossings(time, trk, vdd / 2)
    if len(starts) < 4:
        raise measure.MeasureError(f"only {len(starts)} frames started; the window is frames 2 and 3")
    start, stop = starts[1], starts[3]
    analog_uw = vdd * measure.average(time, analog, start, stop) * 1e6
    logic_uw = vdd * measure.average(time, logic, start, stop) * 1e6
    rises = 0
    for frame_start, frame_stop in zip(starts[:-1], starts[1:]):
        for wave in controls:
            rises = max(rises, measure.count_between(measure.crossings(time, wave, vdd / 2), frame_start, frame_stop))
    return dict(total_uw=analog_uw + logic_uw, analog_uw=analog_uw, logic_uw=logic_uw, control_max_rises=rises)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = np.loadtxt(folder / "power.txt")
        found = figures(data, vdd)
    except (OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
