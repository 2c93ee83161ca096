"""Input-referred noise of each group of devices, from the integrated noise that ngspice prints."""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*inoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")
PART = re.compile(r"_(flicker|idid|ididedge|igig|ibd|ibs|igd|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal|id|rs)$")
GROUPS = [
    ("mcs", r"xpixel_a\.\w+$"),
    ("mcg", r"xcolumn\.xcg\.xm(cg\d+|cas)$"),
    ("tail", r"xcolumn\.xcg\.x(mt\d+|mton|mtoff|msi|mrep|mss|rsh)$"),
    ("cm_loop", r"xcolumn\.xcm\.\w+$"),
    ("loads", r"xcolumn\.xload_\w+\.\w+$"),
    ("bias", r"xcolumn\.xbias\.\w+$"),
    ("ladder", r"xcolumn\.x(ladder|buffer)\.\w+$"),
]


def instance(name):
    """The instance path of a noise generator: 'n.xcolumn.xcg.xmcg0.nsg13_hv_nmos' gives 'xcolumn.xcg.xmcg0'."""
    words = name.split(".")
    if len(words) < 3 or words[0] not in ("n", "r", "d"):
        return None
    return ".".join(words[1:-1])


def shares(text):
    """Each group's rms noise and the total, in volts; the groups add in quadrature to the total."""
    total, squares = None, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        value = float(value)
        if math.isnan(value) or value < 0:
            raise ValueError(f"noise of {name or 'the total'} is {value}")
        if name is None:
            total = value
            continue
        if PART.search(name):
            continue
        path = instance(name)
        if path is None:
            continue
        group = next((group for group, pattern in GROUPS if re.search(pattern, path)), "other")
        squares[group] = squares.get(group, 0.0) + value * value
    if total is None:
        raise ValueError("no inoise_total in the noise summary")
    if not squares:
        raise ValueError("no device noise in the noise summary")
    if not math.isclose(math.sqrt(sum(squares.values())), total, rel_tol=0.01):
        raise ValueError("the device noise does not add up to the total")
    return total, {group: math.sqrt(value) for group, value in squares.items()}


def main(path):
    total, groups = shares(Path(path).read_text())
    for group, _ in GROUPS + [("other", "")]:
        print(f"share_{group}_uv = {groups.get(group, 0.0) * 1e6:.2f}")


if __name__ == "__main__":
    main(sys.argv[1])
