# ----------------------------------------------------------------------------
# mismatch.py  peak_bt over fixed mismatch seeds, recorded
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import statistics
import sys
from pathlib import Path

from . import runs

CONFIG  = "signoff/skyvane.toml"
BENCH   = "peak_bt"
CORNER  = "tt"
SAMPLES = 30
FIGURES = ("hd3_dbc", "zero_a_deg", "zero_b_deg", "pout_dbm")


def command(out, samples):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", samples, "-j", 2, "--out", out]


def sample_folder(out, sample):
    return Path(out) / "spec" / BENCH / f"{CORNER}_sample_{sample}"


def seed_of(folder):
    """The seed written into the sample's deck."""
    try:
        text = (Path(folder) / "run.sp").read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise runs.RunError(f"cannot read the deck of {folder}: {error}") from None
    found = re.findall(r"(?im)^\.option\s+seed=(\d+)", text)
    if len(found) != 1:
        raise runs.RunError(f"{folder}/run.sp sets a seed {len(found)} times, not once")
    return int(found[0])


def sample(out, number):
    """Seed and figures of one sample; raises RunError when any is missing."""
    folder = sample_folder(out, number)
    seed = seed_of(folder)
    found = runs.read_figures(folder / "post.log")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise runs.RunError(f"sample {number} printed no {', '.join(missing)}; see {folder}/post.log")
    return seed, {name: found[name] for name in FIGURES}


def spread(values):
    if len(values) < 2:
        raise runs.RunError(f"{len(values)} samples, at least 2 needed for a sigma")
    return statistics.fmean(values), statistics.stdev(values)


def record(run, samples, results, date):
    lines = [f"# make mismatch, {date}: {BENCH} at {CORNER} over {samples} fixed mismatch seeds",
             f"command  {run.command}",
             f"cpu_s    {run.cpu_s:.1f}",
             f"exit     {run.status}",
             "",
             f"{'sample':>6} {'seed':>6} " + " ".join(f"{name:>11}" for name in FIGURES)]
    good = {name: [] for name in FIGURES}
    failed = []
    for number, (seed, figures, fault) in enumerate(results, 1):
        if fault:
            failed.append(number)
            lines.append(f"{number:>6} {'':>6} FAILED {fault}")
            continue
        lines.append(f"{number:>6} {seed:>6} " + " ".join(f"{figures[name]:>11.4f}" for name in FIGURES))
        for name in FIGURES:
            good[name].append(figures[name])
    lines.append("")
    if len(results) - len(failed) >= 2:
        means, sigmas = zip(*(spread(good[name]) for name in FIGURES))
        lines.append(f"{'mean':>13} " + " ".join(f"{value:>11.4f}" for value in means))
        lines.append(f"{'sigma':>13} " + " ".join(f"{value:>11.4f}" for value in sigmas))
        if not any(sigmas):
            failed.append("all")
            lines.append("FAILED every sample gave the same figures, so mismatch did not act")
    if failed:
        lines.append(f"failed: {', '.join(map(str, failed))}")
    lines.append(f"{sum(1 for result in results if not result[2])} of {len(results)} samples gave their figures")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyvane.mismatch")
    parser.add_argument("--out", default="build/mismatch", help="folder for the runs")
    parser.add_argument("--record", help="record file (default runs/mismatch-DATE.txt)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="number of seeds, 2 or more")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples takes 2 or more")

    date = datetime.date.today().isoformat()
    target = Path(args.record or f"runs/mismatch-{date}.txt")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    (run,) = runs.run_all([(command(args.out, args.samples), f"{args.out}.log")], 1)

    results = []
    for number in range(1, args.samples + 1):
        try:
            results.append((*sample(args.out, number), ""))
        except runs.RunError as error:
            results.append((None, {}, str(error)))

    text, failed = record(run, args.samples, results, date)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, end="")
    if failed:
        print(f"mismatch: failed ({', '.join(map(str, failed))}); see {target}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
