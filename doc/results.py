# ----------------------------------------------------------------------------
# results.py  results table of the README from a recorded sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {path}: {error}") from None
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(Path(include))
        rows.extend(data.get("spec", []))

    read(Path(config))
    return rows


def values_of(path):
    """Row name to {where: (value, unit, netlist)} from a values.csv of signoff."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: not a values table (header {reader.fieldnames})")
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}:{line}: value {record['value']!r} is not a number") from None
                values.setdefault(record["row"], {})[record["where"]] = (value, record["unit"], record["netlist"])
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(rows, values, run):
    lines = [
        f"| Row | Limit | Unit | {' | '.join(CORNERS)} |",
        f"|---|---|---|{'---|' * len(CORNERS)}",
    ]
    for row in rows:
        found = values.get(row["name"], {})
        # a sampled row is recorded at "tt, sigma of 30 samples"
        by_corner = {where.split(",")[0]: value for where, (value, _, _) in found.items()}
        cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} |")
    netlists = sorted({entry[2] for found in values.values() for entry in found.values()})
    lines.append("")
    lines.append(f"Figures from run {run}, netlist: {', '.join(netlists) or 'none'}. An empty cell was not measured there.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results.py")
    parser.add_argument("config", help="sign-off configuration, for the rows and limits")
    parser.add_argument("values", help="values.csv of a recorded run")
    parser.add_argument("--run", required=True, help="name of the recorded run")
    args = parser.parse_args(argv)
    try:
        print(table(rows_of(args.config), values_of(args.values), args.run))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
