"""Curves of the datasheet, drawn from the benches' run folders."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import linearity, waveform  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = 64
LIMIT_KB = 60


def read_gain_code(path):
    """Codes and model gains of a gain_code.txt, one line per code from 0 to 63."""
    codes, gains = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: {len(words)} numbers where 2 were expected")
        try:
            code, gain = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if code != len(codes):
            raise ValueError(f"{path}:{number}: code {words[0]} where {len(codes)} was expected")
        if not math.isfinite(gain) or gain <= 0:
            raise ValueError(f"{path}:{number}: gain {words[1]}")
        codes.append(int(code))
        gains.append(gain)
    if len(codes) != CODES:
        raise ValueError(f"{path}: {len(codes)} codes where {CODES} were expected")
    return codes, gains


def read_printed(path, names):
    """The last value printed as 'name = value' in a bench's log, for each name."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"{path}: {name} is not printed")
        values[name] = float(found[-1])
    return values


def read_density(path):
    vectors = waveform.read(path, ["density"])
    frequency, density = vectors["scale"], vectors["density"]
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or min(density) <= 0:
        raise ValueError(f"{path}: not a noise density over rising frequency")
    return frequency, density


def nonlinearity_error(fd, out, swing):
    """Output excursion and distance from the least-squares line in percent of the swing, over the
    part of the record that analysis.linearity measures."""
    peak = linearity.peak_nonlinearity(fd, out, swing)
    start = out[0]
    last = max(index for index, value in enumerate(out) if abs(value - start) <= swing)
    fd, out = fd[:last + 1], out[:last + 1]
    slope, offset = linearity.fit(fd, out)
    excursion = [abs(value - start) for value in out]
    error = [100 * (b - (slope * a + offset)) / swing for a, b in zip(fd, out)]
    return excursion, error, peak


def step_error(time, value, start, end):
    """Time from the step and error from the final value in percent of the step, as
    analysis.settling measures it."""
    before = max(index for index, moment in enumerate(time) if moment < start)
    last = max(index for index, moment in enumerate(time) if moment <= end)
    step = value[last] - value[before]
    if abs(step) < 1e-3:
        raise ValueError(f"the step is only {step * 1e3:.3f} mV")
    kept = range(before, last + 1)
    return ([(time[index] - start) * 1e6 for index in kept],
            [100 * (value[index] - value[last]) / abs(step) for index in kept])


def settling_windows(configuration):
    """The windows of the settling bench's measurement, from its post command."""
    benches = tomllib.loads(Path(configuration).read_text())["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "settling")
    words = post.split()
    first = next(index for index, word in enumerate(words) if word.endswith("settling.txt"))
    band = float(words[first + 1])
    windows = {}
    for word in words[first + 2:]:
        name, span = word.split("=")
        windows[name] = tuple(float(part) for part in span.split(":"))
    if not windows:
        raise ValueError(f"{configuration}: the settling bench names no window")
    return band, windows


def run_folder(roots, bench, corner):
    """The first of the roots that holds a run of the bench at the corner."""
    for root in roots:
        folder = Path(root) / bench / corner
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no run of {bench} at {corner} in {', '.join(map(str, roots))}")


def figure(columns=1):
    from matplotlib import pyplot
    width = 6.4 if columns == 1 else 8.0
    return pyplot.subplots(1, columns, figsize=(width, 3.6), dpi=100, squeeze=False)


def save(fig, path, roots):
    from matplotlib import pyplot
    from PIL import Image, PngImagePlugin
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)

    # a palette image keeps a line plot well under the size limit of the repository
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    info.add_text("Source", " ".join(map(str, roots)))
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size / 1024
    if size > LIMIT_KB:
        raise ValueError(f"{path} is {size:.0f} kB")


def plot_gain_code(roots, corners, out):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in corners:
        codes, gains = read_gain_code(run_folder(roots, "model", corner) / "gain_code.txt")
        axis.plot(codes, gains, marker=".", markersize=3, label=corner)
    axis.axhline(10, color="gray", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain (model)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(fig, out / "gain_code.png", roots)


def plot_nonlinearity(roots, corners, out):
    fig, axes = figure(2)
    for axis, swing in zip(axes[0], (0.4, 0.6)):
        for corner in corners:
            vectors = waveform.read(run_folder(roots, "linearity", corner) / "linearity.txt", ["fd", "out"])
            excursion, error, peak = nonlinearity_error(vectors["fd"], vectors["out"], swing)
            axis.plot(excursion, error, label=f"{corner}, peak {peak:.2f}%")
        axis.set_title(f"{swing} V swing", fontsize=10)
        axis.set_xlabel("output excursion (V)")
        axis.set_ylabel("error from best-fit line (% of swing)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, out / "nonlinearity.png", roots)


def plot_noise(roots, corners, out):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in corners:
        folder = run_folder(roots, "noise", corner)
        printed = read_printed(folder / "run.log", ["vn_uv", "follower_uv"])
        frequency, column = read_density(folder / "noise_column.txt")
        follower_frequency, follower = read_density(folder / "noise_follower.txt")
        line, = axis.loglog(frequency, [value * 1e9 for value in column],
                            label=f"column, {corner}, {printed['vn_uv']:.0f} uVrms")
        axis.loglog(follower_frequency, [value * 1e9 for value in follower], linestyle="--",
                    color=line.get_color(),
                    label=f"source follower, {corner}, {printed['follower_uv']:.0f} uVrms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(fig, out / "noise_density.png", roots)


def plot_range_1x(roots, corners, out):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in corners:
        folder = run_folder(roots, "range1x", corner)
        printed = read_printed(folder / "run.log", ["fd_top", "fd_bottom", "clip_1x_v"])
        vectors = waveform.read(folder / "range1x.txt", ["fd", "line_s"])
        first = vectors["fd"].index(max(vectors["fd"]))
        line, = axis.plot(vectors["fd"][first:], vectors["line_s"][first:],
                          label=f"{corner}, range {printed['clip_1x_v']:.2f} V")
        for level in (printed["fd_top"], printed["fd_bottom"]):
            axis.axvline(level, color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("floating diffusion (V)")
    axis.set_ylabel("source line, 1x (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, out / "range_1x.png", roots)


def plot_settling(roots, corners, out):
    band, windows = settling_windows(ROOT / "signoff" / "column.toml")
    fig, axes = figure(len(windows))
    for axis, (name, (start, end)) in zip(axes[0], windows.items()):
        for corner in corners:
            folder = run_folder(roots, "settling", corner)
            printed = read_printed(folder / "post.log", [name])
            vectors = waveform.read(folder / "settling.txt", ["out"])
            time, error = step_error(vectors["scale"], vectors["out"], start, end)
            axis.plot(time, error, label=f"{corner}, {printed[name]:.2f} us")
        for level in (-100 * band, 100 * band):
            axis.axhline(level, color="gray", linewidth=0.8)
        axis.set_ylim(-5, 5)
        axis.set_title(name.replace("_", " "), fontsize=10)
        axis.set_xlabel("time from the step (us)")
        axis.set_ylabel("error (% of the step)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, out / "settling.png", roots)


PLOTS = {
    "gain_code": plot_gain_code,
    "nonlinearity": plot_nonlinearity,
    "noise": plot_noise,
    "range1x": plot_range_1x,
    "settling": plot_settling,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", default=["build/signoff/column/spec"],
                        help="folders holding BENCH/CORNER run folders, searched in order")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    failures = []
    for name in options.only:
        try:
            PLOTS[name](options.roots, options.corners, Path(options.out))
        except (OSError, ValueError) as error:
            failures.append(f"plots: {name}: {error}")
    if failures:
        raise SystemExit("\n".join(failures))


if __name__ == "__main__":
    main()
