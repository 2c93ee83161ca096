"""Writes a configuration for the crossing corners: the column's cells, options and benches, the
locked configuration's kind and kit, and the corners of crossings/corners.toml. It holds no rows,
so a run prints figures for the record and judges nothing."""

import re
import sys
from pathlib import Path


def sections(text, names):
    """The [name] and [[name]] tables of a TOML text whose name is in names, in their order."""
    kept, keep = [], False
    for line in text.splitlines():
        header = re.match(r"^\[\[?([\w.]+)\]\]?\s*$", line)
        if header:
            keep = header.group(1) in names
        if keep:
            kept.append(line)
    return "\n".join(kept)


def main(root, out):
    root = Path(root)
    column = (root / "signoff/column.toml").read_text()
    limits = (root / "signoff/column.limits.toml").read_text()
    head = [line for line in limits.splitlines() if re.match(r"^(kind|kit)\s*=", line)]
    if len(head) != 2:
        raise ValueError("the locked limits give no kind and kit")
    text = "\n".join(head) + "\n\n"
    text += sections(limits, {"models"}) + "\n\n"
    text += sections(column, {"library", "spice", "bench"}) + "\n\n"
    text += (root / "crossings/corners.toml").read_text()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
