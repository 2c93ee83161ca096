"""Calibrated gain errors of the model's calibration runs."""

import math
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


def noise_effect(results, quiet, budget_pct):
    """The noise's change of each column's calibrated chord gain against the same draw's
    noiseless calibration: its rms, which the budget's quadrature sum takes as the decision-noise
    line, and the 99th percentile of the change in the error's magnitude."""
    reference = {draw: chord for (_, draw), (_, _, _, chord) in quiet.items()}
    changes, added = [], []
    for (seed, draw), (_, _, _, chord) in results.items():
        if draw not in reference:
            raise ValueError(f"draw {draw} has no noiseless calibration")
        changes.append(chord - reference[draw])
        added.append(abs(chord) - abs(reference[draw]))
    rms = math.sqrt(sum(change ** 2 for change in changes) / len(changes))
    return {"noise_rms_pct": rms, "noise_p99_pct": percentile(added, 0.99), "holds": int(rms <= budget_pct)}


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
        show(summary(results) | noise_effect(results, read(quiet_path, int(draws)), float(budget)), 6)
    else:
        sys.exit("usage: python3 -m analysis.calibration_errors LOG COUNT\n"
                 "       python3 -m analysis.calibration_errors noise LOG COUNT QUIET_LOG DRAWS BUDGET_PCT")


if __name__ == "__main__":
    main(sys.argv)
