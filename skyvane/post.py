# ----------------------------------------------------------------------------
# post.py  bench figures from saved waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

LOAD_OHM      = 50.0
PERIODS       = 16        # whole periods at the end of a record
SKEW_PERIODS  = 8
LASTDRV_PERIODS = 8
SENSE_V       = 0.4       # gate drive taken as a switch's threshold for dead time
HALT_WINDOW_S = 20e-9
VBST_ABOVE_MID = 0.78     # vbst regulation target above VDD/2, V
FUNC_ANGLES   = (0, 60, 120, 150, 157)
FUNC_PERIODS  = 6
FUNC_SETTLE_S = 3e-9      # output settled from this time on, en rising at 0.5 ns

# ---------------------------------------------------------------- probed nets
DRAINS = {"a": ("v(xdut.a1)", "v(xdut.a2)"), "b": ("v(xdut.b1)", "v(xdut.b2)")}
PRIMARIES = {
    "a": ("v(xdut.xcomb.pa1)", "v(xdut.xcomb.pa2)", "l.xdut.xcomb.lpa#branch"),
    "b": ("v(xdut.xcomb.pb1)", "v(xdut.xcomb.pb2)", "l.xdut.xcomb.lpb#branch"),
}
SUPPLY_CURRENTS = ("i(vdd)", "i(vdd_pa)", "i(vdd_mid)")
DRAIN_SUPPLIES  = ("i(vdd_pa)", "i(vdd_mid)")

# Stage ports as seen from the bench, "0" for ground
STAGE_PORTS = {
    branch: {"out_a": f"xdut.{branch}1", "out_b": f"xdut.{branch}2",
             **{phase: f"xdut.x{branch}.{phase}" for phase in ("t1", "t2", "c1", "c2")}}
    for branch in ("a", "b")
}
SHARED_NETS = {"vmid": "xdut.vmid", "vbst": "xdut.vbst", "vdd": "vdd", "vdd_pa": "vdd_pa", "vss": "0"}

# Switch handovers: outgoing gate and its off edge, incoming gate and its on
# edge. za and zb each toggle once a cycle, so every pair is unambiguous.
HANDOVERS = (
    ("g_zb", "zero_off", "g_up_a", "up_on"),
    ("g_zb", "zero_off", "g_dn_b", "dn_on"),
    ("g_up_a", "up_off", "g_zb", "zero_on"),
    ("g_dn_b", "dn_off", "g_zb", "zero_on"),
    ("g_za", "zero_off", "g_dn_a", "dn_on"),
    ("g_za", "zero_off", "g_up_b", "up_on"),
    ("g_dn_a", "dn_off", "g_za", "zero_on"),
    ("g_up_b", "up_off", "g_za", "zero_on"),
)

# Stress probes: (drain, gate, source, bulk) of the stage devices that see vbst
STAGE_VBST_DEVICES = (
    ("g_za", "c1", "vbst", "vbst"), ("g_za", "c2", "vbst", "vbst"), ("g_za", "vdd", "za_m1", "vss"),
    ("za_m1", "c1", "za_m2", "vss"), ("za_m2", "c2", "vss", "vss"),
    ("g_zb", "t1", "vbst", "vbst"), ("g_zb", "t2", "vbst", "vbst"), ("g_zb", "vdd", "zb_m1", "vss"),
    ("zb_m1", "t1", "zb_m2", "vss"), ("zb_m2", "t2", "vss", "vss"),
    ("out_a", "g_za", "zmid", "vss"), ("zmid", "g_zb", "out_b", "vss"),
    ("out_a", "g_za", "kmid_a", "vss"), ("kmid_a", "g_zb", "vmid", "vss"),
    ("out_b", "g_zb", "kmid_b", "vss"), ("kmid_b", "g_za", "vmid", "vss"),
)
BANK_DEVICES = [
    ("xdut.xbank.d1", "xdut.xbank.g1", "0", "0"),
    ("xdut.xbank.d2", "xdut.xbank.g2", "0", "0"),
]
# vboost devices that see vbst, in bench spelling
VBOOST_DEVICES = [
    ("xdut.xboost.ta", "xdut.xboost.ga", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.tb", "xdut.xboost.gb", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.ta", "xdut.xboost.ha", "vdd", "xdut.xboost.ta"),
    ("xdut.xboost.tb", "xdut.xboost.hb", "vdd", "xdut.xboost.tb"),
    ("xdut.xboost.ga", "xdut.xboost.gb", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.gb", "xdut.xboost.ga", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.ea", "xdut.xboost.eb", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.eb", "xdut.xboost.ea", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.hpa", "xdut.xboost.ea", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.hpb", "xdut.xboost.eb", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.ha", "xdut.vmid", "xdut.xboost.hpa", "xdut.vbst"),
    ("xdut.xboost.hb", "xdut.vmid", "xdut.xboost.hpb", "xdut.vbst"),
    ("xdut.xboost.ha", "vdd", "xdut.xboost.hca", "0"),
    ("xdut.xboost.hb", "vdd", "xdut.xboost.hcb", "0"),
    ("xdut.xboost.lsd", "xdut.xboost.lsd", "xdut.vbst", "xdut.vbst"),
    ("xdut.xboost.blr", "vdd", "xdut.xboost.blc", "0"),
    ("vdd", "vdd", "xdut.vbst", "0"),
]


def vbst_target(vdd):
    return vdd / 2 + VBST_ABOVE_MID


def stage_net(branch, name):
    return STAGE_PORTS[branch].get(name) or SHARED_NETS.get(name) or f"xdut.x{branch}.xstage.{name}"


def vbst_devices():
    found = [tuple(stage_net(branch, net) for net in device) for branch in ("a", "b") for device in STAGE_VBST_DEVICES]
    return found + VBOOST_DEVICES


class PostError(Exception):
    pass


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise PostError(f"the waveform file has no column {name}") from None


def gate(table, branch, name):
    return column(table, f"v({stage_net(branch, name)})")


def peak_vectors():
    """Every vector the peak figures read, in the spelling of the deck's wrdata line."""
    names = ["v(rfout)", "v(xdut.vbst)", "v(xdut.vmid)", *SUPPLY_CURRENTS]
    names += [name for pair in DRAINS.values() for name in pair]
    names += [name for triple in PRIMARIES.values() for name in triple]
    gates = {net for handover in HANDOVERS for net in handover[::2]}
    names += [f"v({stage_net(branch, net)})" for branch in ("a", "b") for net in sorted(gates)]
    nets = {net for device in BANK_DEVICES + vbst_devices() for net in device if net != "0"}
    names += [f"v({net})" for net in sorted(nets)]
    return list(dict.fromkeys(names))


# ---------------------------------------------------------------- peak figures
def dead_times(table, freq, vdd):
    """Signed dead times in s of every switch handover, both branches (negative is overlap).

    A zero switch turns on from drains near a rail and off from drains near
    VDD/2, so its on and off levels differ.
    """
    t = column(table, "time")
    edges = {
        "up_on": ("fall", vdd - SENSE_V), "up_off": ("rise", vdd - SENSE_V),
        "dn_on": ("rise", SENSE_V), "dn_off": ("fall", SENSE_V),
        "zero_on": ("rise", SENSE_V), "zero_off": ("fall", vdd / 2 + SENSE_V),
    }
    found = []
    for branch in ("a", "b"):
        for outgoing, off, incoming, on in HANDOVERS:
            (off_edge, off_level), (on_edge, on_level) = edges[off], edges[on]
            found.extend(measure.edge_delays(t, gate(table, branch, outgoing), off_level, off_edge,
                                             gate(table, branch, incoming), on_level, on_edge, freq, PERIODS))
    return np.asarray(found)


def zero_level(table, freq, vdd):
    """Worst common mode of the drains less vmid, in V, in the middle of every zero state."""
    t = column(table, "time")
    vmid = column(table, "v(xdut.vmid)")
    found = []
    for plus, minus in DRAINS.values():
        out_a, out_b = column(table, plus), column(table, minus)
        middles = measure.zero_state_middles(t, out_a - out_b, freq, PERIODS, vdd / 2)
        common = (out_a + out_b) / 2 - vmid
        found.extend(np.abs(np.interp(middles, t, common)))
    return measure.worst(found, "max")


def voltage(table, net):
    return np.zeros_like(column(table, "time")) if net == "0" else column(table, f"v({net})")


def stress(table, devices):
    oxide, drain_source = [], []
    for terminals in devices:
        ox, ds = measure.stress(*(voltage(table, net) for net in terminals))
        oxide.append(ox)
        drain_source.append(ds)
    return measure.worst(oxide, "max"), measure.worst(drain_source, "max")


def peak(table, freq, vdd, notes=None):
    t = column(table, "time")
    figures = {}
    notes = [] if notes is None else notes

    out = measure.phasor(t, column(table, "v(rfout)"), freq, PERIODS)
    pout_w = abs(out) ** 2 / (2 * LOAD_OHM)
    figures["pout_dbm"] = 10 * math.log10(pout_w / 1e-3)

    # The series capacitor carries the primary current, so one current serves
    # for the load at the drains and at the primary.
    primary_w = 0.0
    for branch, (plus, minus, current) in PRIMARIES.items():
        v = column(table, plus) - column(table, minus)
        i = column(table, current)
        power = measure.fundamental_power(t, v, i, freq, PERIODS)
        if power <= 0:
            raise PostError(f"branch {branch} takes no power from its primary ({power:.3g} W)")
        current_phasor = measure.phasor(t, i, freq, PERIODS)
        drain_plus, drain_minus = DRAINS[branch]
        drains = column(table, drain_plus) - column(table, drain_minus)
        for name, voltage_phasor in (("load", measure.phasor(t, drains, freq, PERIODS)),
                                     ("prim", measure.phasor(t, v, freq, PERIODS))):
            impedance = voltage_phasor / current_phasor
            figures[f"{name}_{branch}_ohm"] = abs(impedance)
            figures[f"{name}_{branch}_deg"] = math.degrees(np.angle(impedance))
        primary_w += power
    drain_w = -vdd * sum(measure.mean(t, column(table, name), freq, PERIODS) for name in DRAIN_SUPPLIES)
    figures["eff_pct"] = 100 * primary_w / drain_w
    figures["combiner_pct"] = 100 * pout_w / primary_w

    harmonics = []
    for branch, (plus, minus) in DRAINS.items():
        vdiff = column(table, plus) - column(table, minus)
        harmonics.append(measure.harmonic_dbc(t, vdiff, freq, PERIODS, 3))
    figures["hd3_dbc"] = measure.worst(harmonics, "max")

    figures["idd_ma"] = -1e3 * sum(measure.mean(t, column(table, name), freq, PERIODS) for name in SUPPLY_CURRENTS)

    # Zero-state width and dead time are shown, not judged. Where the drains
    # or gates never form them, a note says so in place of a figure.
    for branch, (plus, minus) in DRAINS.items():
        vdiff = column(table, plus) - column(table, minus)
        try:
            figures[f"zero_{branch}_deg"] = measure.zero_state_deg(t, vdiff, freq, PERIODS, vdd / 2)
        except measure.MeasureError as error:
            notes.append(f"zero_{branch}_deg not measured: {error}")
    try:
        figures["zero_cm_mv"] = 1e3 * zero_level(table, freq, vdd)
    except measure.MeasureError as error:
        notes.append(f"zero_cm_mv not measured: {error}")
    try:
        dead = dead_times(table, freq, vdd)
        figures["dead_min_ps"] = measure.worst(dead, "min") * 1e12
        figures["dead_max_ps"] = measure.worst(dead, "max") * 1e12
    except measure.MeasureError as error:
        notes.append(f"dead time not measured: {error}")

    # raw samples, because resampling can step over a short dip
    recent = t >= t[-1] - PERIODS / freq
    vbst = column(table, "v(xdut.vbst)")[recent]
    figures["vbst_err_mv"] = 1e3 * float(np.max(np.abs(vbst - vbst_target(vdd))))

    figures["bank_ox_v"], figures["bank_ds_v"] = stress(table, BANK_DEVICES)
    figures["vbst_ox_v"], figures["vbst_ds_v"] = stress(table, vbst_devices())
    return figures


# ---------------------------------------------------------------- outphasing law
def law(tables, freq):
    """Worst error in dB of the output fundamental against cos(theta/2), relative to theta = 0."""
    if set(tables) != set(FUNC_ANGLES):
        raise PostError(f"outphasing runs at {sorted(tables)} deg, not {list(FUNC_ANGLES)}")
    amplitude = {}
    for theta, table in tables.items():
        t = column(table, "time")
        if t[-1] - FUNC_PERIODS / freq < FUNC_SETTLE_S:
            raise PostError(f"the run at {theta} deg ends at {t[-1]:.4g} s, so its last {FUNC_PERIODS} periods "
                            f"start before the output settles at {FUNC_SETTLE_S:.3g} s")
        amplitude[theta] = abs(measure.phasor(t, column(table, "v(rfout)"), freq, FUNC_PERIODS))
    figures, errors = {}, []
    for theta in FUNC_ANGLES:
        gain_db = 20 * math.log10(amplitude[theta] / amplitude[0])
        figures[f"out_{theta}_db"] = gain_db
        errors.append(abs(gain_db - 20 * math.log10(math.cos(math.radians(theta) / 2))))
    figures["law_err_db"] = measure.worst(errors, "max")
    return figures


# ---------------------------------------------------------------- branch skew
def skew(table, freq):
    """Phase of branch B's differential drain fundamental less branch A's."""
    t = column(table, "time")
    phase = {}
    for branch, (plus, minus) in DRAINS.items():
        phase[branch] = measure.phasor(t, column(table, plus) - column(table, minus), freq, SKEW_PERIODS)
    return {"skew_deg": measure.phase_difference_deg(phase["b"], phase["a"])}


# ---------------------------------------------------------------- start-up
def startup(table, vdd):
    t = column(table, "time")
    vmid, vbst = column(table, "v(vmid)"), column(table, "v(vbst)")
    edges = measure.crossings(t, column(table, "v(mid_en)"), vdd / 2, "rise")
    if len(edges) != 1:
        raise PostError(f"mid_en rises {len(edges)} times, not once")
    start = edges[0]
    mid_ns = measure.settle_ns(t, vmid, vdd / 2, 0.01, start)
    target = vbst_target(vdd)
    bst_ns = measure.settle_ns(t, vbst, target, 0.02, start)

    # vbst error from its first entry into the band, overshoot included
    inside = np.flatnonzero((t >= start) & (np.abs(vbst - target) <= 0.02 * target))
    error = np.abs(vbst[inside[0]:] - target)
    return {
        "settle_ns": max(mid_ns, bst_ns),
        "vmid_settle_ns": mid_ns,
        "vbst_settle_ns": bst_ns,
        "vmid_err_mv": 1e3 * abs(vmid[-1] - vdd / 2),
        "vbst_err_mv": 1e3 * float(np.max(error)),
    }


# ---------------------------------------------------------------- halted phases
def halt(table):
    t = column(table, "time")
    if t[-1] - t[0] < 2 * HALT_WINDOW_S:
        raise PostError("the halt record is too short for its settling and averaging windows")
    current = sum(column(table, name) for name in SUPPLY_CURRENTS)
    return {"idd_ma": -1e3 * measure.mean(t, current, 1 / HALT_WINDOW_S, 1)}


# ---------------------------------------------------------------- last-driver timing
def _delay_ps(t, reference, event, event_level, event_edge, freq, vdd):
    delays = measure.edge_delays(t, reference, vdd / 2, "rise", event, event_level, event_edge, freq, LASTDRV_PERIODS)
    return 1e12 * float(np.mean(delays))


def lastdrv(table, freq, vdd):
    """Zero-state width and the delays of its two ends from the chain outputs.

    A zero state starts as t1 rises and ends as t2 rises, so the width at
    the drains is 60 degrees plus the end delay less the start delay.
    """
    t = column(table, "time")
    vdiff = column(table, "v(a1)") - column(table, "v(a2)")
    t1, t2 = column(table, "v(t1a)"), column(table, "v(t2a)")
    figures = {"zero_deg": measure.zero_state_deg(t, vdiff, freq, LASTDRV_PERIODS, vdd / 2)}
    figures["start_ps"] = _delay_ps(t, t1, vdiff, -vdd / 2, "rise", freq, vdd)
    figures["end_ps"] = _delay_ps(t, t2, vdiff, vdd / 2, "rise", freq, vdd)
    figures["offset_ps"] = figures["end_ps"] - figures["start_ps"]
    figures["za_on_ps"] = _delay_ps(t, t1, column(table, "v(xsta.g_za)"), SENSE_V, "rise", freq, vdd)
    figures["up_on_ps"] = _delay_ps(t, t2, column(table, "v(xsta.g_up_a)"), vdd - SENSE_V, "fall", freq, vdd)
    figures["dn_on_ps"] = _delay_ps(t, t2, column(table, "v(xsta.g_dn_b)"), SENSE_V, "rise", freq, vdd)
    figures["hd3_dbc"] = measure.harmonic_dbc(t, vdiff, freq, LASTDRV_PERIODS, 3)
    return figures


# ---------------------------------------------------------------- command line
def read(folder, name):
    return measure.read_table(Path(folder) / name)


def figures_of(bench, folder, freq, vdd, notes):
    if bench == "peak":
        return peak(read(folder, "peak.dat"), freq, vdd, notes)
    if bench == "func":
        return law({theta: read(folder, f"func_{theta}.dat") for theta in FUNC_ANGLES}, freq)
    if bench == "skew":
        return skew(read(folder, "skew.dat"), freq)
    if bench == "startup":
        return startup(read(folder, "startup.dat"), vdd)
    if bench == "halt":
        return halt(read(folder, "halt.dat"))
    if bench == "lastdrv":
        return lastdrv(read(folder, "lastdrv.dat"), freq, vdd)
    raise PostError(f"no bench named {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyvane.post")
    parser.add_argument("bench", choices=("peak", "func", "skew", "startup", "halt", "lastdrv"))
    parser.add_argument("--freq", type=float, default=2.44e9, help="carrier in Hz")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        parser.error("the run folder and the supply are needed: set SIGNOFF_DIR and SIGNOFF_VDD, or --dir and --vdd")
    notes = []
    try:
        figures = figures_of(args.bench, args.dir, args.freq, args.vdd, notes)
    except (measure.MeasureError, PostError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post {args.bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
