"""Results table of the datasheet, from the folders that `signoff run` leaves in build/signoff."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
STATUS = {"pass": "met", "fail": "unmet", "error": "not measured"}


def configuration(path):
    """Corners and spec rows of a configuration with its included files, in file order."""
    data = tomllib.loads(Path(path).read_text())
    includes = data.get("include", [])
    corners, specs, benches = [], [], {}
    for included in [includes] if isinstance(includes, str) else includes:
        inner = configuration(ROOT / included)
        corners += inner["corners"]
        specs += inner["specs"]
        benches.update(inner["benches"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    specs += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return {"corners": corners, "specs": specs, "benches": benches}


def read_values(path):
    """Rows of a values.csv as {row: [(where, value, unit, netlist)]}."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {fields[2]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[2]}")
            rows.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    return rows


def read_report(path):
    report = json.loads(Path(path).read_text())
    for key in ("verdict", "checks"):
        if key not in report:
            raise ValueError(f"{path}: no {key}")
    return report


def number(value):
    return f"{value:.4g}"


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def cell(entries):
    """One table cell for the values of a row at one corner."""
    values = [value for _, value, _, _ in entries]
    if len(values) == 1:
        where = entries[0][0]
        note = where.split(", ", 1)[1] if ", " in where else ""
        return number(values[0]) + (f" ({note})" if note else "")
    if len(values) <= 3:
        return ", ".join(number(value) for value in values)
    return f"{number(min(values))} to {number(max(values))} ({len(values)} values)"


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "max" in spec:
        return f"at most {number(spec['max'])}{unit}"
    return f"at least {number(spec['min'])}{unit}"


def source(run, spec, entries, benches):
    """Whether a row's figures come from the model, the schematic or an extracted layout."""
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if "no_corners" in benches.get(bench, {}):
        return "logic"
    netlists = {netlist for _, _, _, netlist in entries}
    if netlists == {"layout"}:
        return "extracted"
    if netlists == {"configured"}:
        return "logic"
    extracted = set()
    for cells in sorted((run / "spec" / bench).glob("*/cells.spice")):
        extracted |= set(re.findall(r"^\* (\w+), extracted by Magic", cells.read_text(), re.M))
    if extracted:
        return "schematic, " + ", ".join(sorted(extracted)) + " extracted"
    return "schematic"


def matching_commits(inputs, repository=ROOT):
    """Commits of the history whose files have every hash that a report records."""
    tracked = {os.path.normpath(name): digest for name, digest in inputs.items()
               if not os.path.normpath(name).startswith("build/")}
    if not tracked:
        return []
    history = subprocess.run(["git", "rev-list", "--max-count=400", "HEAD"], cwd=repository,
                             capture_output=True, text=True, check=True).stdout.split()
    found = []
    for commit in history:
        for name, digest in tracked.items():
            shown = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=repository, capture_output=True)
            if shown.returncode or hashlib.sha256(shown.stdout).hexdigest() != digest:
                break
        else:
            found.append(commit)
    return found


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for fields in [header] + rows:
        lines.append(f"   * - {fields[0]}")
        lines += [f"     - {field}" for field in fields[1:]]
    return lines + [""]


def pending_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def render(run_folder, configurations, pending, label):
    names = sorted(path.stem for path in configurations.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not names:
        raise ValueError(f"{configurations}: no configuration")
    runs, inputs, verdicts = {}, {}, []
    for name in names:
        run = run_folder / name
        report = read_report(run / "report.json")
        runs[name] = (run, report, read_values(run / "spec" / "values.csv"))
        inputs.update(report.get("inputs", {}))
        verdicts.append(f"{name} {report['verdict']}")

    recorded = {report.get("commit") for _, report, _ in runs.values()} - {None}
    if recorded:
        origin = "commit " + ", ".join(sorted(recorded))
    else:
        commits = matching_commits(inputs)
        if len(commits) == 1:
            origin = f"commit {commits[0][:7]}, the only commit whose files match the input hashes in the reports"
        elif commits:
            origin = (f"the files of commits {commits[-1][:7]} to {commits[0][:7]}, which match the input "
                      "hashes in the reports")
        else:
            origin = "the working tree at the time of the run, which matches no commit of the history"

    lines = [
        ".. generated by doc/results.py; edit the generator, not this file",
        "",
        f"These tables are generated by ``doc/results.py`` from the ``signoff run`` folders in ``{label}``, "
        f"made from {origin}. The verdicts were: {', '.join(verdicts)}.",
        "",
    ]
    open_keys = {key for key, _ in pending_rows(pending)}
    prefix = str(run_folder.resolve().parent.parent) + "/"
    for name in names:
        run, report, values = runs[name]
        setup = configuration(configurations / f"{name}.toml")
        items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
        stretch = {}
        for note in report["checks"].get("spec", {}).get("notes", []):
            found = re.match(r"stretch row (\w+), (met|missed|not measured)", note)
            if found:
                stretch[found.group(1)] = {"missed": "unmet"}.get(found.group(2), found.group(2))
        rows = []
        for spec in setup["specs"]:
            entries = values.get(spec["name"], [])
            by_corner = {}
            for entry in entries:
                by_corner.setdefault(corner_of(entry[0]), []).append(entry)
            item = items.get(spec["name"])
            if item:
                status = STATUS.get(item["status"], item["status"])
            else:
                status = stretch.get(spec["name"], "not run")
            if spec.get("stretch"):
                status += " (stretch)"
            if f"{name}:spec:{spec['name']}" in open_keys:
                status += ", listed as open"
            rows.append([f"``{spec['name']}``: {spec['about']}", limit(spec)]
                        + [cell(by_corner[corner]) if corner in by_corner else ""
                           for corner in setup["corners"]]
                        + [source(run, spec, entries, setup["benches"]), status])
        lines += table(f"``{name}``, verdict {report['verdict']}",
                       ["Row", "Limit"] + setup["corners"] + ["Source", "Status"], rows,
                       [34, 12] + [9] * len(setup["corners"]) + [12, 10])

        checks = []
        for check, result in report["checks"].items():
            if result["status"] in ("pass", "n/a"):
                continue
            for item in result["items"]:
                if item["status"] != "pass":
                    text = item["text"].replace("\n", " ").replace(prefix, "")
                    checks.append([f"``{check}``", f"``{item['name']}``", STATUS.get(item["status"], item["status"]),
                                   text])
        if checks:
            lines += table(f"Checks of ``{name}`` that did not pass", ["Check", "Item", "Status", "Text"],
                           checks, [10, 16, 10, 64])

    rows = [[f"``{key}``", reason] for key, reason in pending_rows(pending)]
    if rows:
        lines += table("Open rows and parts, from ``signoff/pending``", ["Key", "Reason and best figure"], rows,
                       [30, 70])
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the signoff runs, such as build/signoff")
    parser.add_argument("output")
    parser.add_argument("--configurations", default=str(ROOT / "signoff"))
    options = parser.parse_args(arguments)
    run = Path(options.run)
    configurations = Path(options.configurations)
    label = "/".join(run.resolve().parts[-2:])
    text = render(run, configurations, configurations / "pending", label)
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
