from . import measure

CONTROL_NAMES = ([f"DX{b}" for b in range(7, -1, -1)] + [f"DY{b}" for b in range(7, -1, -1)]
                 + ["MX1", "MX0", "MY1", "MY0"] + [f"AX{b}" for b in range(12, -1, -1)]
                 + [f"AY{b}" for b in range(12, -1, -1)])


def frame_starts(time, trk, vdd):
    """Rising edges of TRK, the start of tracking in each frame."""
    return measure.crossings(time, trk, vdd / 2)


def window_power(time, current, trk, vdd, first=1, frames=2):
    """Average power drawn over `frames` frames from the start of tracking of frame `first`
    (counted from 0) to that of frame first + frames, in uW; current flows out of the supply."""
    if frames < 1:
        raise ValueError("the window needs at least one frame")
    starts = frame_starts(time, trk, vdd)
    if len(starts) < first + frames + 1:
        raise measure.MeasureError(f"{len(starts)} starts of tracking; frames {first + 1} to {first + frames} "
                                   f"need {first + frames + 1}")
    return vdd * measure.average(time, current, starts[first], starts[first + frames]) * 1e6


def control_rises(time, trk, controls, vdd):
    """Most rising edges of any one DAC or aux control within one frame."""
    starts = frame_starts(time, trk, vdd)
    if len(starts) < 2:
        raise measure.MeasureError("fewer than two frames started")
    worst = 0
    for begin, end in zip(starts[:-1], starts[1:]):
        for wave in controls:
            worst = max(worst, measure.count_between(measure.crossings(time, wave, vdd / 2), begin, end))
    return worst


def logic_figures(data, vdd, first=1, frames=2):
    """Logic power over `frames` frames from frame `first` (counted from 0) and control rises, from
    the logic run's record: i(VDDD), TRK, then the controls."""
    if data.ndim != 2 or data.shape[1] != 2 * (2 + len(CONTROL_NAMES)):
        raise measure.MeasureError(f"logic record has shape {data.shape}")
    time = data[:, 0]
    current, trk = -data[:, 1], data[:, 3]
    controls = [data[:, 2 * k + 5] for k in range(len(CONTROL_NAMES))]
    return dict(logic_uw=window_power(time, current, trk, vdd, first, frames),
                control_max_rises=control_rises(time, trk, controls, vdd))
