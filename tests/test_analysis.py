import math

import pytest

from analysis import linearity, settling, waveform


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_straight_line_has_no_nonlinearity():
    x = [i * 1e-3 for i in range(80)]
    y = [-10 * value for value in x]
    assert linearity.peak_nonlinearity(x, y, 0.4) == pytest.approx(0, abs=1e-9)


def test_parabola_has_its_known_peak():
    # the least-squares line leaves a parabola a x^2 over [0, w] by a w^2 / 6 at its ends
    a = 20.0
    span = 0.06
    x = [span * i / 4000 for i in range(4001)]
    y = [-10 * value + a * value ** 2 for value in x]
    swing = 0.4
    inside = [value for value, out in zip(x, y) if abs(out) <= swing]
    width = inside[-1]
    expected = 100 * a * width ** 2 / 6 / swing
    measured = linearity.peak_nonlinearity(x, y, swing)
    assert measured == pytest.approx(expected, rel=0.03)
    assert linearity.peak_nonlinearity(x, [2 * value for value in y], 2 * swing) == pytest.approx(measured, rel=0.03)


def test_short_sweep_fails():
    x = [i * 1e-3 for i in range(20)]
    y = [-10 * value for value in x]
    with pytest.raises(ValueError):
        linearity.peak_nonlinearity(x, y, 0.4)


def test_settling_of_a_known_exponential():
    tau = 0.3e-6
    time = [i * 1e-8 for i in range(1000)]
    start = 1e-6
    value = [0.0 if t < start else 0.4 * (1 - math.exp(-(t - start) / tau)) for t in time]
    measured = settling.settling_time(time, value, start, 0.005 * 0.4)
    assert measured == pytest.approx(tau * math.log(200), abs=2e-8)


def test_settling_sees_a_falling_step_too():
    tau = 0.5e-6
    time = [i * 1e-8 for i in range(1200)]
    value = [1.0 - 0.4 * (1 - math.exp(-t / tau)) for t in time]
    assert settling.settling_time(time, value, 0.0, 0.002) == pytest.approx(tau * math.log(200), abs=2e-8)


def test_settling_still_moving_fails():
    time = [i * 1e-8 for i in range(100)]
    value = [t * 1e5 for t in time]
    with pytest.raises(ValueError):
        settling.settling_time(time, value, 0.0, 1e-6)


def test_waveform_reads_pairs(tmp_path):
    path = write(tmp_path / "a.txt", [(0, 1.5, 0, 0.1), (1e-6, 1.4, 1e-6, 0.2)])
    vectors = waveform.read(path, ["fd", "out"])
    assert vectors["fd"] == [1.5, 1.4]
    assert vectors["out"] == [0.1, 0.2]


def test_waveform_rejects_garbled_and_missing(tmp_path):
    with pytest.raises(ValueError):
        waveform.read(write(tmp_path / "b.txt", [(0, 1.5, 0), (1, 2, 3)]), ["fd", "out"])
    bad = tmp_path / "c.txt"
    bad.write_text("0 1.5 0 x\n1 2 1 3\n")
    with pytest.raises(ValueError):
        waveform.read(bad, ["fd", "out"])
    with pytest.raises(FileNotFoundError):
        waveform.read(tmp_path / "none.txt", ["fd", "out"])


def test_settling_windows_pick_the_slowest_in_either_order(tmp_path, capsys):
    time = [i * 1e-8 for i in range(2000)]
    def step(t, start, tau):
        return 0.0 if t < start else 0.4 * (1 - math.exp(-(t - start) / tau))
    value = [step(t, 1e-6, 0.2e-6) - step(t, 10e-6, 0.6e-6) for t in time]
    rows = [(t, v) for t, v in zip(time, value)]
    path = write(tmp_path / "s.txt", rows)
    settling.main([str(path), "0.005", "fast=1e-6:9.9e-6", "slow=10e-6:19.99e-6"])
    first = capsys.readouterr().out
    settling.main([str(path), "0.005", "slow=10e-6:19.99e-6", "fast=1e-6:9.9e-6"])
    second = capsys.readouterr().out
    for out in (first, second):
        figures = dict(line.split(" = ") for line in out.strip().splitlines())
        assert float(figures["t_settle_us"]) == pytest.approx(0.6 * math.log(200), abs=0.02)
        assert float(figures["fast"]) == pytest.approx(0.2 * math.log(200), abs=0.02)


def test_settling_needs_a_window(tmp_path):
    path = write(tmp_path / "s.txt", [(0, 0), (1e-6, 0)])
    with pytest.raises(ValueError):
        settling.main([str(path), "0.005"])


def tailed_step(tail, tau_fast=0.03e-6, tau_tail=3e-6):
    """A 0.4 V step that reaches all but a given share of itself fast, and the rest slowly."""
    time = [i * 1e-8 for i in range(4000)]
    start = 1e-6
    value = []
    for t in time:
        if t < start:
            value.append(0.0)
        else:
            elapsed = t - start
            value.append(0.4 * (1 - (1 - tail) * math.exp(-elapsed / tau_fast) - tail * math.exp(-elapsed / tau_tail)))
    return time, value, start


def test_a_tail_inside_the_band_settles_with_the_fast_part():
    time, value, start = tailed_step(0.004)
    measured = settling.step_settling_time(time, value, start, 0.005, time[-1])
    assert measured < 1e-6


def test_a_tail_outside_the_band_sets_the_time():
    time, value, start = tailed_step(0.006)
    measured = settling.step_settling_time(time, value, start, 0.005, time[-1])
    # the slow part leaves the band when 0.006 exp(-t / 3 us) falls to 0.005
    assert measured == pytest.approx(3e-6 * math.log(0.006 / 0.005), rel=0.1)
    assert measured > 0.4e-6


def test_the_band_follows_the_measured_step():
    time, value, start = tailed_step(0.0)
    small = settling.step_settling_time(time, [v / 4 for v in value], start, 0.005, time[-1])
    large = settling.step_settling_time(time, value, start, 0.005, time[-1])
    assert small == pytest.approx(large, abs=2e-8)


def test_no_step_fails():
    time = [i * 1e-8 for i in range(400)]
    with pytest.raises(ValueError):
        settling.step_settling_time(time, [0.5] * len(time), 1e-6, 0.005, time[-1])


def test_a_band_in_volts_is_refused(tmp_path):
    path = write(tmp_path / "s.txt", [(0, 0), (1e-6, 0.4), (2e-6, 0.4)])
    with pytest.raises(ValueError):
        settling.main([str(path), "0.5", "a=1e-6:2e-6"])
