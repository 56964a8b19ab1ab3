"""Summary of the corner-crossing runs, from the status that signoff sim wrote for every row."""

import argparse
import re
import sys
from pathlib import Path

COLUMNS = ("Row", "Worst", "Unit", "Status")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")

# signoff writes a | inside a row's words as \|
CELL_EDGE = re.compile(r"(?<!\\)\|")


class CrossingError(ValueError):
    pass


def split_cells(line):
    return [cell.strip() for cell in CELL_EDGE.split(line.strip())[1:-1]]


def read_table(path):
    """Rows of one run's spec/table.md, by the row's words, each as a dict of its columns."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = split_cells(lines[0]) if lines else []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise CrossingError(f"{path}: the header has no column {', '.join(missing)}")
    if len(lines) < 2 or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise CrossingError(f"{path}:2: the line under the header is not |---|")

    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}:{number}: expected {len(header)} cells, found {len(cells)}")
        row = dict(zip(header, cells))
        if not STATUS.fullmatch(row["Status"]):
            raise CrossingError(f"{path}:{number}: status {row['Status']!r} is not one that signoff writes")
        if row["Row"] in rows:
            raise CrossingError(f"{path}:{number}: row {row['Row']!r} appears twice")
        rows[row["Row"]] = row
    return rows


def is_miss(row):
    """A missed or unmeasured row that gates, as signoff wrote its status."""
    if row is None:
        return True
    word, _, stretch = STATUS.fullmatch(row["Status"]).groups()
    return word in ("missed", "not measured") and not stretch


def read_cpu_seconds(path):
    """User plus system seconds from the last line of a /usr/bin/time -f '%U %S' file."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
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
        raise CrossingError(f"{path} is missing, so the run was not made")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise CrossingError(f"{path}: exit status {text!r} is not a number")
    return int(text)


def read_run(folder, bench, corner):
    run = Path(folder) / f"{bench}.{corner}"
    status = read_status(run.with_name(run.name + ".status"))
    cpu = read_cpu_seconds(run.with_name(run.name + ".time"))
    try:
        rows = read_table(run / "spec" / "table.md")
    except CrossingError as error:
        raise CrossingError(f"{error} (the run exited {status}, see {run.name}.log)") from error
    return {"status": status, "cpu": cpu, "rows": rows}


def cell_text(row):
    if row is None:
        return "not in the table"
    figure = f"{row['Worst']} {row['Unit']}".strip()
    return f"{figure}, {row['Status']}" if figure else row["Status"]


def summary(runs, benches, corners):
    """Markdown tables of every row at every crossing and of the runs, and the count of failures."""
    lines = [
        "# Corner crossings",
        "",
        "Made by haytank.crossings from the signoff sim runs of `make crossings`. "
        "Every cell holds the worst figure and the status that signoff sim wrote for the row at that crossing.",
        "",
        "| Bench | Row | " + " | ".join(corners) + " |",
        "|---" * (2 + len(corners)) + "|",
    ]
    misses = total = 0
    empty = []
    for bench in benches:
        labels = dict.fromkeys(label for corner in corners for label in runs[bench, corner]["rows"])
        if not labels:
            empty.append(bench)
        for label in labels:
            found = [runs[bench, corner]["rows"].get(label) for corner in corners]
            total += len(found)
            misses += sum(map(is_miss, found))
            lines.append(f"| {bench} | {label} | " + " | ".join(map(cell_text, found)) + " |")

    lines += ["", "| Run, CPU-minutes | " + " | ".join(corners) + " |", "|---" * (1 + len(corners)) + "|"]
    failed_runs = 0
    for bench in benches:
        cells = []
        for corner in corners:
            run = runs[bench, corner]
            failed_runs += run["status"] != 0
            cells.append(f"{run['cpu'] / 60:.2f}" + f", exit {run['status']}" * (run["status"] != 0))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    lines.append("")
    if empty:
        lines += [
            f"The tables of {', '.join(empty)} hold no row, so nothing of theirs is judged at the crossings "
            "(--samples 0 leaves out every row with mismatch samples).",
            "",
        ]
    lines.append(f"{misses} of {total} row cells missed or not measured, and {failed_runs} of {len(runs)} runs exited non-zero.")
    return "\n".join(lines) + "\n", misses + failed_runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)

    try:
        runs = {
            (bench, corner): read_run(arguments.folder, bench, corner)
            for bench in arguments.benches
            for corner in arguments.corners
        }
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    text, failures = summary(runs, arguments.benches, arguments.corners)
    if arguments.output:
        Path(arguments.output).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
