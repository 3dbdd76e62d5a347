import argparse
import csv
import sys
import tomllib
from pathlib import Path

BUILD = Path("build/signoff")
CONFIG = Path("signoff/mikrobandamp.toml")


def read_values(bench, config="mikrobandamp"):
    path = BUILD / f"{config}.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no values from the {bench} run: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"the {bench} run gave no values: {path}")
    return rows


def spec_rows(path):
    """[[spec]] rows of a configuration and of the files it includes, paths from the project root."""
    with Path(path).open("rb") as handle:
        settings = tomllib.load(handle)
    includes = settings.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(include)
    return rows + settings.get("spec", [])


def expected_rows(bench, rows):
    """Rows that signoff sim BENCH --samples 0 gives a value for."""
    return {row["name"] for row in rows if row["figure"].split(".", 1)[0] == bench and not row.get("samples")}


def table(benches, rows=None, config="mikrobandamp"):
    """The results table of the runs. Every bench without values, and with rows given every
    row without a value, is named in one ValueError."""
    lines = ["| Row | Value | Unit | Corner | Source | Run |", "|---|---|---|---|---|---|"]
    problems = []
    for bench in benches:
        try:
            values = read_values(bench, config)
        except (OSError, ValueError) as error:
            problems.append(str(error))
            continue
        if rows is not None:
            missing = sorted(expected_rows(bench, rows) - {value["row"] for value in values})
            if missing:
                problems.append(f"the {bench} run gave no value for {', '.join(missing)}")
        for row in values:
            lines.append(
                f"| {row['row']} | {row['value']} | {row['unit']} | {row['where']} "
                f"| {row['netlist']} | signoff sim {bench} --corner tt |"
            )
    if problems:
        raise ValueError("; ".join(problems))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="typical-corner results table from the runs of make run")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default=str(CONFIG), help=f"the configuration that was run (default: {CONFIG})")
    args = parser.parse_args(argv)
    try:
        rows = spec_rows(args.config)
        print(table(args.benches, rows, Path(args.config).stem))
    except (OSError, ValueError, KeyError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
