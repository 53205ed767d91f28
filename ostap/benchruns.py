"""Bench runs of the make targets: ran and gave values."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# words that void a run wherever they stand in its output
FAILURE = re.compile(r"SIGNOFF ERROR|not measured|ngspice:|FAILED|Traceback|Error:")
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=(\S+)")
MORE = re.compile(r" and \d+ more$")


def _configs(path, seen):
    """A configuration and the files it includes, each read once."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        return []
    seen.add(path)
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [data]
    for name in included:
        tables += _configs(name, seen)
    return tables


def bench_rows(config, bench):
    """Rows on this bench's figures that a run without mismatch samples must give."""
    rows = []
    for data in _configs(config, set()):
        for spec in data.get("spec", []):
            if spec["figure"].split(".")[0] == bench and not spec.get("samples"):
                rows.append(spec["name"])
    return rows


def _number(word):
    """A finite number, or a range 'low..high' of two."""
    try:
        values = [float(part) for part in word.split("..")]
    except ValueError:
        return False
    return len(values) in (1, 2) and all(math.isfinite(value) for value in values)


def figure_problems(lines, bench, corner):
    """Problems of the run's figures lines: 'BENCH CORNER[ point]: name=value, ...'."""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}( [^:]*)?: (.*)$")
    found = [match for match in map(head.match, lines) if match]
    if not found:
        return [f"no figures line for {bench} at {corner}"]
    problems = []
    for match in found:
        items = MORE.sub("", match.group(2)).split(", ")
        for item in items:
            figure = FIGURE.fullmatch(item)
            if not figure or not _number(figure.group(1)):
                problems.append(f"not a figure: {item[:80]!r} in {match.group(0)[:120]!r}")
                break
    return problems


def values_problems(path, corner, rows):
    """Problems of spec/values.csv: its header, and a finite value of each row at this corner."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: missing"]
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except (UnicodeDecodeError, csv.Error) as error:
        return [f"{path}: unreadable: {error}"]
    if not table or table[0] != VALUES_HEADER:
        return [f"{path}: no header {','.join(VALUES_HEADER)}"]
    given = set()
    problems = []
    for line in table[1:]:
        if len(line) != len(VALUES_HEADER):
            problems.append(f"{path}: not a row: {line}")
            continue
        row, where, value = line[:3]
        if where.split(" ")[0] != corner or not _number(value):
            problems.append(f"{path}: row {row}: {value!r} at {where!r}")
            continue
        given.add(row)
    problems += [f"{path}: no value of row {row}" for row in rows if row not in given]
    return problems


def run_problems(bench, corner, log, values, rows):
    """Everything that keeps one run from having run and given its values; empty for a clean run."""
    log = Path(log)
    if not log.is_file():
        return [f"{log}: missing"]
    try:
        text = log.read_text()
    except UnicodeDecodeError:
        return [f"{log}: not text"]
    lines = text.splitlines()
    if not text.strip():
        return [f"{log}: empty"]
    problems = [f"{log}: {line[:160]}" for line in lines if FAILURE.search(line)]
    problems += figure_problems(lines, bench, corner)
    problems += values_problems(values, corner, rows)
    return problems


def missed_rows(log):
    """The log's lines for rows that ran and missed."""
    return [line for line in Path(log).read_text(errors="replace").splitlines()
            if line.startswith("row ") and ", missed" in line]


def main(argv):
    """python3 -m ostap.benchruns CONFIG CORNER FOLDER BENCH...: FOLDER/BENCH.log and FOLDER/BENCH/spec/values.csv."""
    if len(argv) < 4:
        print(main.__doc__, file=sys.stderr)
        return 2
    config, corner, folder, benches = argv[0], argv[1], Path(argv[2]), argv[3:]
    failed = []
    missed = []
    for bench in benches:
        log = folder / f"{bench}.log"
        problems = run_problems(bench, corner, log, folder / bench / "spec" / "values.csv",
                                bench_rows(config, bench))
        if problems:
            failed.append(bench)
            print(f"{bench} at {corner}: gave no values")
            for problem in problems:
                print(f"  {problem}")
        else:
            missed += missed_rows(log)
    print(f"== rows missed at {corner}")
    print("\n".join(missed) if missed else "none")
    if failed:
        print(f"benches that did not run or gave no value at {corner}: {' '.join(failed)}")
        return 1
    print(f"every bench ran and gave its values at {corner}: {' '.join(benches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
