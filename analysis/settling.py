"""Settling time of a step: when the signal last left a band around its final value."""

import sys

from analysis import waveform


def settling_time(time, value, start, tolerance, end=None):
    """Seconds from start until the signal last entered the band of +-tolerance around its value at end."""
    if end is not None:
        kept = [index for index, moment in enumerate(time) if moment <= end]
        time, value = [time[index] for index in kept], [value[index] for index in kept]
    final = value[-1]
    after = [index for index, moment in enumerate(time) if moment >= start]
    if not after or time[-1] <= start:
        raise ValueError("no samples after the start of the step")
    tail = time[-1] - 0.1 * (time[-1] - start)
    if any(abs(value[index] - final) > tolerance / 2 for index in after if time[index] >= tail):
        raise ValueError("the signal still moves in the last tenth of the record")
    last_out = None
    for index in after:
        if abs(value[index] - final) > tolerance:
            last_out = index
    if last_out is None:
        return 0.0
    return time[last_out + 1] - start


def step_settling_time(time, value, start, fraction, end):
    """Settling time to a band of +-fraction of the step, the step measured from the last sample
    before start to the value at end."""
    before = [index for index, moment in enumerate(time) if moment < start]
    if not before:
        raise ValueError("no sample before the step")
    kept = [index for index, moment in enumerate(time) if moment <= end]
    step = value[kept[-1]] - value[before[-1]]
    if abs(step) < 1e-3:
        raise ValueError(f"the step is only {step * 1e3:.3f} mV")
    return settling_time(time, value, start, fraction * abs(step), end)


def main(arguments):
    """arguments: wrdata file, band as a fraction of each step, then windows as name=start:end in seconds."""
    path, band, *windows = arguments
    if not windows:
        raise ValueError("no window to measure")
    if not 0 < float(band) < 0.1:
        raise ValueError(f"the band {band} is not a fraction of the step")
    vectors = waveform.read(path, ["out"])
    worst = 0.0
    for window in windows:
        name, span = window.split("=")
        start, end = (float(word) for word in span.split(":"))
        seconds = step_settling_time(vectors["scale"], vectors["out"], start, float(band), end)
        print(f"{name} = {seconds * 1e6:.4f}")
        worst = max(worst, seconds)
    print(f"t_settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
