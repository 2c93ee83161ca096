"""Calibrated gain errors of the model's calibration runs."""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"calibration seed (\d+) draw (\d+) code (\d+) half ([01]) fail ([01]) verify ([01x]) "
                  r"error_pct (\S+) chord_error_pct (\S+)$")


def read(path, expected):
    """Error (percent), code and fail flag of every calibration in a log; a short, garbled or
    repeated record is an error."""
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
        results[key] = (value, int(code), failed == "1")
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
    errors = [abs(error) for error, _, _ in results.values()]
    return {
        "calibrations": len(results),
        "cal_error_worst_pct": max(errors),
        "cal_error_p99_pct": percentile(errors, 0.99),
        "cal_error_sigma_pct": math.sqrt(sum(e ** 2 for e, _, _ in results.values()) / len(errors)),
        "cal_fail_count": sum(failed for _, _, failed in results.values()),
        "cal_beyond_2pct": sum(error > 2.0 for error in errors),
    }


def main(path, expected):
    for name, value in summary(read(path, int(expected))).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m analysis.calibration_errors LOG COUNT")
    main(*sys.argv[1:])
