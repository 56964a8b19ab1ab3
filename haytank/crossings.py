"""Summary of the corner-crossing runs, judged against the rows of the configuration."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingError(ValueError):
    pass


def load_configuration(path):
    """Rows and corners of a configuration and everything it includes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from error

    rows, corners = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_rows, included_corners = load_configuration(include)
        rows.update(included_rows)
        corners.update(included_corners)

    for row in data.get("spec", []):
        rows[row["name"]] = row
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return rows, corners


def read_values(path):
    """Judged figures of one run, by row name, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        try:
            value = float(line[2])
        except ValueError as error:
            raise CrossingError(f"{path}:{number}: value {line[2]!r} is not a number") from error
        values.setdefault(line[0], []).append(value)
    return values


def printed_figures(folder, bench):
    """Figures that a bench printed as 'name = number', over every run log it left."""
    figures = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def read_cpu_seconds(path):
    """User plus system seconds from the last line of a /usr/bin/time -f '%U %S' file."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    words = lines[-1].split() if lines else []
    try:
        user, system = (float(word) for word in words)
    except ValueError as error:
        raise CrossingError(f"{path}: last line {' '.join(words)!r} is not 'user system'") from error
    return user + system


def read_status(path):
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise CrossingError(f"{path}: exit status {text!r} is not a number")
    return int(text)


def read_pending(path):
    """Row names that a pending list holds open, from its NAME:spec:ROW keys."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    rows = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def judge(row, values):
    """Verdict of a row on its figures: met, missed, printed or no figure."""
    if not values:
        return "no figure"
    if any(not math.isfinite(value) for value in values):
        return "missed"
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "printed"
    met = (low is None or min(values) >= low) and (high is None or max(values) <= high)
    return "met" if met else "missed"


def bench_rows(rows, bench):
    return [row for row in rows.values() if row["figure"].split(".")[0] == bench]


def collect_run(folder, bench, rows):
    """Rows of one bench at one crossing, with the run's exit status and CPU time."""
    folder = Path(folder)
    status = read_status(folder.with_name(folder.name + ".status"))
    cpu = read_cpu_seconds(folder.with_name(folder.name + ".time"))
    judged = read_values(folder / "spec" / "values.csv") or {}
    printed = printed_figures(folder, bench) if folder.is_dir() else {}

    # --samples 0 leaves mismatch rows out, so their nominal figure is judged here
    results = []
    for row in bench_rows(rows, bench):
        if "samples" in row:
            name = row["figure"].split(".", 1)[1]
            values = printed.get(name, [])
            source = "nominal sample"
        else:
            values = judged.get(row["name"], [])
            source = ""
        verdict = judge(row, values)
        if status is None:
            verdict = "not run"
        results.append({"row": row, "values": values, "verdict": verdict, "source": source})
    return {"status": status, "cpu": cpu, "rows": results}


def is_miss(result):
    if result["verdict"] in ("met", "printed"):
        return False
    return not result["row"].get("stretch", False)


def figure_text(result, pending=()):
    values = result["values"]
    if not values:
        return result["verdict"]
    text = f"{min(values):.4g}" if min(values) == max(values) else f"{min(values):.4g} to {max(values):.4g}"
    if result["verdict"] == "missed":
        if result["row"].get("stretch", False):
            text += ", stretch missed"
        else:
            text += ", missed, pending" if result["row"]["name"] in pending else ", missed"
    return text


def summary(corners, runs, benches, crossing_names, pending=()):
    """Markdown table of every row at every crossing, then the runs."""
    lines = [
        "# Corner crossings",
        "",
        "Made by haytank.crossings from the signoff sim runs of `make crossings`. "
        "Every figure is from the schematics, with the extracted divider where its cells are drawn.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name in crossing_names:
        corner = corners[name]
        lines.append(
            f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner.get('res', 'typical')} |"
        )

    lines += ["", "| Bench | Row | Limit | Unit | " + " | ".join(crossing_names) + " |"]
    lines.append("|---" * (4 + len(crossing_names)) + "|")
    misses = total = open_misses = 0
    for bench in benches:
        first = runs[(bench, crossing_names[0])]["rows"]
        for index, result in enumerate(first):
            row = result["row"]
            cells = []
            for name in crossing_names:
                outcome = runs[(bench, name)]["rows"][index]
                cells.append(figure_text(outcome, pending))
                total += 1
                misses += is_miss(outcome)
                open_misses += is_miss(outcome) and row["name"] in pending
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if result["source"]:
                label += f" ({result['source']})"
            lines.append(f"| {bench} | {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")

    lines += ["", "| Run | " + " | ".join(crossing_names) + " |", "|---" * (1 + len(crossing_names)) + "|"]
    failed_runs = 0
    for bench in benches:
        cells = []
        for name in crossing_names:
            run = runs[(bench, name)]
            if run["status"] is None:
                cells.append("not run")
                failed_runs += 1
                continue
            cpu = "no time" if run["cpu"] is None else f"{run['cpu'] / 60:.2f}"
            missed_here = any(is_miss(result) for result in run["rows"])
            if run["status"] != 0 and not missed_here:
                failed_runs += 1
            cells.append(cpu if run["status"] == 0 else f"{cpu}, exit {run['status']}")
        lines.append(f"| {bench}, CPU-minutes | " + " | ".join(cells) + " |")

    lines += [
        "",
        f"{misses} of {total} row figures missed or absent ({open_misses} on rows already pending), "
        f"and {failed_runs} runs failed with no row missed.",
    ]
    return "\n".join(lines) + "\n", misses + failed_runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--pending", help="pending list whose open rows are marked")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)

    try:
        rows, corners = load_configuration(arguments.config)
        for name in arguments.corners:
            if name not in corners:
                raise CrossingError(f"{arguments.config} has no corner {name}")
        runs = {
            (bench, name): collect_run(Path(arguments.folder) / f"{bench}.{name}", bench, rows)
            for bench in arguments.benches
            for name in arguments.corners
        }
        pending = read_pending(arguments.pending) if arguments.pending else set()
        text, failures = summary(corners, runs, arguments.benches, arguments.corners, pending)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    if arguments.output:
        Path(arguments.output).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
