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


# the extracted cg_amp names its devices x0, x1 and so on, one a finger, so they are told apart
# by model and size: the MCG units and their cascode, and the tail with its replica and resistor
EXTRACTED_CG = [
    ("mcg", "sg13_hv_nmos", r"w=1u l=1u"),
    ("mcg", "sg13_hv_nmos", r"w=6u l=1u"),
    ("tail", "sg13_hv_nmos", r"w=[\d.]+u l=3\.2u"),
    ("tail", "sg13_hv_nmos", r"w=2u l=1u"),
    ("tail", "sg13_hv_pmos", r"w=11\.5u l=4u"),
    ("tail", "rhigh", r"w=1u l=\d+u"),
]


def extracted_groups(cells, subckt="cg_amp", prefix="xcolumn.xcg."):
    """Instance path to group for the devices of an extracted subcircuit, by model and size."""
    groups, inside = {}, False
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        size = " ".join(word for word in words if word.startswith(("w=", "l=")))
        for group, model, pattern in EXTRACTED_CG:
            if model in words and re.fullmatch(pattern, size):
                groups[prefix + words[0].lower()] = group
                break
    return groups


def instance(name):
    """The instance path of a noise generator: 'n.xcolumn.xcg.xmcg0.nsg13_hv_nmos' gives 'xcolumn.xcg.xmcg0'."""
    words = name.split(".")
    if len(words) < 3 or words[0] not in ("n", "r", "d"):
        return None
    return ".".join(words[1:-1])


def shares(text, named=None):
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
        group = (named or {}).get(path) or next(
            (group for group, pattern in GROUPS if re.search(pattern, path)), "other")
        squares[group] = squares.get(group, 0.0) + value * value
    if total is None:
        raise ValueError("no inoise_total in the noise summary")
    if not squares:
        raise ValueError("no device noise in the noise summary")
    if not math.isclose(math.sqrt(sum(squares.values())), total, rel_tol=0.01):
        raise ValueError("the device noise does not add up to the total")
    return total, {group: math.sqrt(value) for group, value in squares.items()}


def main(path, cells=None):
    named = extracted_groups(Path(cells).read_text()) if cells else {}
    total, groups = shares(Path(path).read_text(), named)
    missing = [group for group, _ in GROUPS if group not in groups]
    if missing:
        raise ValueError("no device noise for " + ", ".join(missing))
    for group, _ in GROUPS + [("other", "")]:
        print(f"share_{group}_uv = {groups.get(group, 0.0) * 1e6:.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
