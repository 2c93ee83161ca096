"""Calibrated gain errors of the model's calibration runs."""

import math
import random
import re
import sys
from pathlib import Path

LINE = re.compile(r"calibration seed (\d+) draw (\d+) code (\d+) half ([01]) fail ([01]) verify ([01x]) "
                  r"error_pct (\S+) chord_error_pct (\S+)$")


def read(path, expected):
    """Error (percent), code, fail flag and chord error (percent) of every calibration in a log;
    a short, garbled or repeated record is an error."""
    results = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("calibration seed"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: garbled record {line.strip()!r}")
        seed, draw, code, half, failed, verify, error, chord = match.groups()
        value = float(error)
        if math.isnan(value) or math.isinf(value) or math.isnan(float(chord)):
            raise ValueError(f"{path}:{number}: error is {error}, chord error {chord}")
        key = (int(seed), int(draw))
        if key in results:
            raise ValueError(f"{path}:{number}: seed {seed} draw {draw} twice")
        results[key] = (value, int(code), failed == "1", float(chord))
    if len(results) != expected:
        raise ValueError(f"{path}: {len(results)} calibrations where {expected} were expected")
    return results


def percentile(values, share):
    """Nearest-rank percentile."""
    if not values:
        raise ValueError("no values")
    ordered = sorted(values)
    rank = max(1, math.ceil(share * len(ordered)))
    return ordered[rank - 1]


def summary(results):
    errors = [abs(error) for error, _, _, _ in results.values()]
    return {
        "calibrations": len(results),
        "cal_error_worst_pct": max(errors),
        "cal_error_p99_pct": percentile(errors, 0.99),
        "cal_error_sigma_pct": math.sqrt(sum(e ** 2 for e, _, _, _ in results.values()) / len(errors)),
        "cal_fail_count": sum(failed for _, _, failed, _ in results.values()),
        "cal_beyond_2pct": sum(error > 2.0 for error in errors),
    }


def changes_by_draw(results, quiet):
    """Each draw's chord changes against its noiseless calibration, and the changes in the
    error's magnitude."""
    reference = {draw: chord for (_, draw), (_, _, _, chord) in quiet.items()}
    draws = {}
    for (seed, draw), (_, _, _, chord) in results.items():
        if draw not in reference:
            raise ValueError(f"draw {draw} has no noiseless calibration")
        changes, added = draws.setdefault(draw, ([], []))
        changes.append(chord - reference[draw])
        added.append(abs(chord) - abs(reference[draw]))
    return draws


def noise_effect(results, quiet, budget_pct):
    """The noise's change of each column's calibrated chord gain against the same draw's
    noiseless calibration: its rms, which the budget's quadrature sum takes as the decision-noise
    line, and the 99th percentile of the change in the error's magnitude."""
    draws = changes_by_draw(results, quiet)
    changes = [change for draw in draws.values() for change in draw[0]]
    added = [value for draw in draws.values() for value in draw[1]]
    rms = math.sqrt(sum(change ** 2 for change in changes) / len(changes))
    return {"noise_rms_pct": rms, "noise_p99_pct": percentile(added, 0.99), "holds": int(rms <= budget_pct)}


def standard_errors(results, quiet, resamples=1000, seed=1):
    """Standard errors of the 99th percentile of the calibrated error and of the noise's rms,
    by a bootstrap over mismatch draws: each resample takes as many draws as were run, with
    replacement and every seed of each, since the seeds of one column share its distance from
    a threshold; the error is the standard deviation of the figure over the resamples."""
    draws = changes_by_draw(results, quiet)
    errors = {}
    for (_, draw), (error, _, _, _) in results.items():
        errors.setdefault(draw, []).append(abs(error))
    names = sorted(draws)
    if len(names) < 2:
        raise ValueError("a bootstrap over draws needs two draws or more")
    squares = {draw: sum(change ** 2 for change in draws[draw][0]) for draw in names}
    counts = {draw: len(draws[draw][0]) for draw in names}

    generator = random.Random(seed)
    percentiles, rms_values = [], []
    for _ in range(resamples):
        picked = [generator.choice(names) for _ in names]
        pooled = [value for draw in picked for value in errors[draw]]
        percentiles.append(percentile(pooled, 0.99))
        rms_values.append(math.sqrt(sum(squares[draw] for draw in picked) / sum(counts[draw] for draw in picked)))
    return {"cal_error_p99_se_pct": deviation(percentiles), "noise_rms_se_pct": deviation(rms_values)}


def deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def judged(results, quiet, budget_pct, margin_errors=2.0):
    """The noise's effect with its standard errors; a vote count holds the decision-noise line
    when its rms lies below the line by margin_errors standard errors or more."""
    figures = noise_effect(results, quiet, budget_pct) | standard_errors(results, quiet)
    margin = budget_pct - figures["noise_rms_pct"]
    figures["noise_margin_pct"] = margin
    figures["holds"] = int(margin >= margin_errors * figures["noise_rms_se_pct"])
    return figures


def show(figures, digits=4):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if len(argv) == 3:
        show(summary(read(argv[1], int(argv[2]))))
    elif len(argv) == 7 and argv[1] == "noise":
        _, _, path, expected, quiet_path, draws, budget = argv
        results = read(path, int(expected))
        # more digits than the sweep's table prints, so that it rounds once
        show(summary(results) | judged(results, read(quiet_path, int(draws)), float(budget)), 6)
    else:
        sys.exit("usage: python3 -m analysis.calibration_errors LOG COUNT\n"
                 "       python3 -m analysis.calibration_errors noise LOG COUNT QUIET_LOG DRAWS BUDGET_PCT")


if __name__ == "__main__":
    main(sys.argv)
