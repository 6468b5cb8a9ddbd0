# ----------------------------------------------------------------------------
# crossed.py  shortest benches at the crossed corners, recorded
# ----------------------------------------------------------------------------

import argparse
import datetime
import sys
from pathlib import Path

from . import runs

CONFIG = "crossed/skyvane.toml"

# ---------------------------------------------------------------- cases
# Corners of crossed/skyvane.toml, described for the record
CASES = (
    ("ff_hot_low", "ff, bcs passives, 1.08 V, 85 C"),
    ("ss_cold_high", "ss, wcs passives, 1.32 V, -20 C"),
    ("ss_bcs_hot", "ss, bcs passives, 1.08 V, 85 C"),
    ("ff_wcs_cold", "ff, wcs passives, 1.32 V, -20 C"),
)

# Shortest bench of each block: midbuf_loop (midbuf), startup (midbuf and vboost),
# peak_bt (drive path, stage, combiner, bank)
BENCHES = ("midbuf_loop", "startup", "peak_bt")


def command(bench, case, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", case, "--out", out]


def outcome(run, bench, case, out):
    """Figures, rows and the reason it failed (empty when it ran) of one case."""
    label = f"{bench} {case}"
    try:
        text = runs.summary(run.output, label)
        figures = runs.parse_figures(text, label)
        post = Path(out) / "spec" / bench / case / "post.log"
        if post.exists():
            figures |= runs.read_figures(post)
    except runs.RunError as error:
        return {}, runs.rows(run.output), str(error)
    if not figures:
        return {}, runs.rows(run.output), f"{label}: no figure was printed"
    return figures, runs.rows(run.output), ""


def record(cases, results, date):
    lines = [f"# make crossed, {date}: shortest bench of each block at the crossed corners of {CONFIG}", ""]
    failed = 0
    for (bench, case, description), (run, figures, verdicts, fault) in zip(cases, results):
        lines.append(f"## {bench} at {case} ({description})")
        lines.append(f"command  {run.command}")
        lines.append(f"cpu_s    {run.cpu_s:.1f}")
        lines.append(f"exit     {run.status}")
        if fault:
            failed += 1
            lines.append(f"FAILED   {fault}")
            lines += ["output"] + [f"  {line}" for line in run.output.splitlines()]
        else:
            lines += [f"  {name:<16} {value:.6g}" for name, value in figures.items()]
            lines += [f"  {verdict}" for verdict in verdicts]
        lines.append("")
    lines.append(f"{len(results) - failed} of {len(results)} runs gave their figures")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyvane.crossed")
    parser.add_argument("--out", default="build/crossed", help="folder for the runs")
    parser.add_argument("--record", help="record file (default runs/crossed-DATE.txt)")
    parser.add_argument("-j", type=int, default=2, dest="parallel", help="runs at once (at most 2)")
    args = parser.parse_args(argv)
    if not 1 <= args.parallel <= 2:
        parser.error("-j takes 1 or 2")

    date = datetime.date.today().isoformat()
    target = Path(args.record or f"runs/crossed-{date}.txt")
    cases = [(bench, case, description) for bench in BENCHES for case, description in CASES]
    commands = []
    for bench, case, _ in cases:
        out = Path(args.out) / f"{bench}-{case}"
        out.parent.mkdir(parents=True, exist_ok=True)
        commands.append((command(bench, case, out), f"{out}.log"))

    results = []
    for (bench, case, _), run in zip(cases, runs.run_all(commands, args.parallel)):
        out = Path(args.out) / f"{bench}-{case}"
        results.append((run, *outcome(run, bench, case, out)))

    text, failed = record(cases, results, date)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, end="")
    if failed:
        print(f"crossed: {failed} of {len(results)} runs failed; see {target}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
