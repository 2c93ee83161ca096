import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from analysis import linearity

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_gain_code_known_answer():
    codes, gains = plots.read_gain_code(CASES / "gain_code.txt")
    assert codes == list(range(64))
    assert gains[0] == pytest.approx(8.0)
    assert gains[32] == pytest.approx(10.0)
    assert gains[63] == pytest.approx(8 + 63 / 16)


@pytest.mark.parametrize("change", ["drop", "swap", "word", "columns", "nan"])
def test_garbled_gain_code_fails(tmp_path, change):
    lines = (CASES / "gain_code.txt").read_text().splitlines()
    if change == "drop":
        del lines[40]
    elif change == "swap":
        lines[10], lines[11] = lines[11], lines[10]
    elif change == "word":
        lines[5] = "5 ten"
    elif change == "columns":
        lines[5] = "5 10.0 0.1"
    else:
        lines[5] = "5 nan"
    path = tmp_path / "gain_code.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plots.read_gain_code(path)


def test_missing_gain_code_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_gain_code(tmp_path / "gain_code.txt")


def test_printed_takes_the_last_value():
    values = plots.read_printed(CASES / "printed.txt", ["vn_uv", "follower_uv"])
    assert values == {"vn_uv": pytest.approx(112.99781843), "follower_uv": pytest.approx(161.72805843)}


def test_printed_name_missing_fails():
    with pytest.raises(ValueError, match="ratio_to_follower"):
        plots.read_printed(CASES / "printed.txt", ["ratio_to_follower"])


def test_density_must_rise_in_frequency(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 1e-7\n1e4 3e-8\n")
    assert plots.read_density(path) == ([1e3, 1e4], [1e-7, 3e-8])
    path.write_text("1e4 1e-7\n1e3 3e-8\n")
    with pytest.raises(ValueError):
        plots.read_density(path)


def test_nonlinearity_error_agrees_with_the_row():
    x = [0.06 * i / 2000 for i in range(2001)]
    y = [-10 * value + 20 * value ** 2 for value in x]
    excursion, error, peak = plots.nonlinearity_error(x, y, 0.4)
    assert peak == pytest.approx(linearity.peak_nonlinearity(x, y, 0.4))
    assert max(abs(value) for value in error) == pytest.approx(peak)
    assert max(excursion) <= 0.4


def test_step_error_runs_from_the_whole_step_to_zero():
    time = [i * 1e-8 for i in range(600)]
    value = [0.0 if moment < 1e-6 else 0.3 * (1 - math.exp(-(moment - 1e-6) / 2e-7)) for moment in time]
    moments, error = plots.step_error(time, value, 1e-6, 5.9e-6)
    assert error[0] == pytest.approx(-100, rel=1e-3)
    assert error[-1] == pytest.approx(0)
    # the 0.5% band is entered at tau ln 200
    inside = next(moment for moment, value in zip(moments, error) if abs(value) < 0.5)
    assert inside == pytest.approx(0.2 * math.log(200), abs=0.011)


def test_settling_windows_from_the_configuration():
    band, windows = plots.settling_windows(ROOT / "signoff" / "column.toml")
    assert band == pytest.approx(0.005)
    assert windows["after_saturated"] == pytest.approx((16e-6, 19.9e-6))


def test_gain_code_plot_is_written_small(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "gain_code.txt", folder)
    plots.main([str(tmp_path / "spec"), "--only", "gain_code", "--out", str(tmp_path)])
    size = (tmp_path / "gain_code.png").stat().st_size
    assert 0 < size < plots.LIMIT_KB * 1024


def test_plot_with_a_missing_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "gain_code.txt", folder)
    with pytest.raises(SystemExit, match="slow_cold"):
        plots.main([str(tmp_path / "spec"), "--only", "gain_code", "--out", str(tmp_path)])
