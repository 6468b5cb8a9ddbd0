# ----------------------------------------------------------------------------
# timing.py  zero-state timing of the last-driver bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

PERIODS = 8
SENSE_V = 0.4     # gate drive taken as a switch's threshold


def _delay_ps(t, reference, event, event_level, event_edge, freq, vdd):
    delays = measure.edge_delays(t, reference, vdd / 2, "rise", event, event_level, event_edge, freq, PERIODS)
    return 1e12 * float(np.mean(delays))


def lastdrv(table, freq, vdd):
    """Zero-state width and the delays of its two ends from the chain outputs.

    A zero state starts as t1 rises and ends as t2 rises, so the width at
    the drains is 60 degrees plus the end delay less the start delay.
    """
    t = table["time"]
    vdiff = table["v(a1)"] - table["v(a2)"]
    t1, t2 = table["v(t1a)"], table["v(t2a)"]
    figures = {"zero_deg": measure.zero_state_deg(t, vdiff, freq, PERIODS, vdd / 2)}
    figures["start_ps"] = _delay_ps(t, t1, vdiff, -vdd / 2, "rise", freq, vdd)
    figures["end_ps"] = _delay_ps(t, t2, vdiff, vdd / 2, "rise", freq, vdd)
    figures["offset_ps"] = figures["end_ps"] - figures["start_ps"]
    figures["za_on_ps"] = _delay_ps(t, t1, table["v(xsta.g_za)"], SENSE_V, "rise", freq, vdd)
    figures["up_on_ps"] = _delay_ps(t, t2, table["v(xsta.g_up_a)"], vdd - SENSE_V, "fall", freq, vdd)
    figures["dn_on_ps"] = _delay_ps(t, t2, table["v(xsta.g_dn_b)"], SENSE_V, "rise", freq, vdd)
    figures["hd3_dbc"] = measure.harmonic_dbc(t, vdiff, freq, PERIODS, 3)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyvane.timing")
    parser.add_argument("--freq", type=float, default=2.44e9, help="carrier in Hz")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        parser.error("the run folder and the supply are needed: set SIGNOFF_DIR and SIGNOFF_VDD, or --dir and --vdd")
    try:
        figures = lastdrv(measure.read_table(Path(args.dir) / "lastdrv.dat"), args.freq, args.vdd)
    except measure.MeasureError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"timing: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
