# ----------------------------------------------------------------------------
# test_post.py  bench figures on waveforms of known answer
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from skyvane import measure, post

FREQ   = 2.44e9
PERIOD = 1 / FREQ
VDD    = 1.2
STEP   = PERIOD / 400
RAMP   = 2e-12


def timebase(periods=24):
    return np.arange(0, periods * PERIOD + STEP / 2, STEP)


def edges_wave(t, crossings, low, high):
    """Piecewise-linear wave through RAMP-long edges, each crossing its own level at its time."""
    points_t, points_v = [t[0]], [low if sorted(crossings)[0][1] == "rise" else high]
    for when, edge, level in sorted(crossings):
        before = (level - low) / (high - low) if edge == "rise" else (high - level) / (high - low)
        start = when - RAMP * before
        points_t += [start, start + RAMP]
        points_v += [low, high] if edge == "rise" else [high, low]
    points_t.append(t[-1])
    points_v.append(points_v[-1])
    return np.interp(t, points_t, points_v)


def three_level(t, amplitude, zero_deg=60.0):
    """Differential drain: zero, +, zero, - with zero states of zero_deg and RAMP-long edges."""
    points_t, points_v = [], []
    for k in range(int(round(t[-1] / PERIOD)) + 1):
        for degrees, before, after in ((zero_deg, 0, 1), (180, 1, 0), (180 + zero_deg, 0, -1), (360, -1, 0)):
            middle = (k + degrees / 360) * PERIOD
            points_t += [middle - RAMP / 2, middle + RAMP / 2]
            points_v += [before * amplitude, after * amplitude]
    return np.interp(t, points_t, points_v)


def gates(t, dead):
    """Switch gates of one branch for the sequence zero, +, zero, -, handing over with dead seconds."""
    sense_p = VDD - post.SENSE_V
    zero_off = VDD / 2 + post.SENSE_V
    up_a, dn_b, dn_a, up_b, za, zb = [], [], [], [], [], []
    for k in range(int(round(t[-1] / PERIOD)) + 1):
        to_plus, to_zero1, to_minus, to_zero2 = ((k + d / 360) * PERIOD for d in (60, 180, 240, 360))
        zb += [(to_plus - dead / 2, "fall", zero_off), (to_zero1 + dead / 2, "rise", post.SENSE_V)]
        up_a += [(to_plus + dead / 2, "fall", sense_p), (to_zero1 - dead / 2, "rise", sense_p)]
        dn_b += [(to_plus + dead / 2, "rise", post.SENSE_V), (to_zero1 - dead / 2, "fall", post.SENSE_V)]
        za += [(to_minus - dead / 2, "fall", zero_off), (to_zero2 + dead / 2, "rise", post.SENSE_V)]
        dn_a += [(to_minus + dead / 2, "rise", post.SENSE_V), (to_zero2 - dead / 2, "fall", post.SENSE_V)]
        up_b += [(to_minus + dead / 2, "fall", sense_p), (to_zero2 - dead / 2, "rise", sense_p)]
    return {
        "g_up_a": edges_wave(t, up_a, 0, VDD), "g_dn_b": edges_wave(t, dn_b, 0, VDD),
        "g_dn_a": edges_wave(t, dn_a, 0, VDD), "g_up_b": edges_wave(t, up_b, 0, VDD),
        "g_za": edges_wave(t, za, 0, 1.25 * VDD), "g_zb": edges_wave(t, zb, 0, 1.25 * VDD),
    }


@pytest.fixture
def devices(monkeypatch):
    monkeypatch.setattr(post, "BANK_DEVICES", [("bd1", "bg1", "bs1", "bb"), ("bd2", "bg2", "bs2", "bb")])
    monkeypatch.setattr(post, "STAGE_VBST_DEVICES", (("out_a", "g_za", "zmid", "vss"),))
    monkeypatch.setattr(post, "VBOOST_DEVICES", [("zd", "zg", "zs", "bb")])


def peak_table(hd3_a=0.1, hd3_b=0.05, dead_a=5e-12, dead_b=8e-12, current_sign=1.0, common_a=0.0, common_b=0.0):
    t = timebase()
    w = 2 * math.pi * FREQ
    table = {"time": t}
    table["v(rfout)"] = 1.0 * np.cos(w * t)

    for branch, hd3, dead, common in (("a", hd3_a, dead_a, common_a), ("b", hd3_b, dead_b, common_b)):
        fundamental = 4 / math.pi * math.cos(math.radians(30)) * VDD
        vdiff = three_level(t, VDD) + hd3 * fundamental * np.cos(3 * w * t + 0.3)
        table[f"v(xdut.{branch}1)"] = VDD / 2 + common + vdiff / 2
        table[f"v(xdut.{branch}2)"] = VDD / 2 + common - vdiff / 2
        table[f"v(xdut.xcomb.p{branch}1)"] = 0.6 * np.cos(w * t)
        table[f"v(xdut.xcomb.p{branch}2)"] = -0.6 * np.cos(w * t)
        table[f"l.xdut.xcomb.lp{branch}#branch"] = current_sign * 0.01 * np.cos(w * t - math.radians(20))
        for name, wave in gates(t, dead).items():
            table[f"v(xdut.x{branch}.xstage.{name})"] = wave
        table[f"v(xdut.x{branch}.xstage.zmid)"] = np.full_like(t, VDD / 2)

    table["i(vdd)"] = np.full_like(t, -5e-3)
    table["i(vdd_pa)"] = np.full_like(t, -10e-3)
    table["i(vdd_mid)"] = np.full_like(t, -0.2e-3)
    vbst = np.full_like(t, post.vbst_target(VDD) + 0.020)
    vbst[-100] = post.vbst_target(VDD) - 0.030
    table["v(xdut.vbst)"] = vbst
    table["v(xdut.vmid)"] = np.full_like(t, VDD / 2)

    table["v(bd1)"] = 0.6 + 0.9 * np.cos(w * t)
    table["v(bd2)"] = 0.6 + 0.5 * np.cos(w * t)
    for name in ("bg1", "bs1", "bg2", "bs2", "bb", "zs"):
        table[f"v({name})"] = np.zeros_like(t)
    table["v(zd)"] = np.full_like(t, 0.8)
    table["v(zg)"] = np.full_like(t, 1.55)
    return table


# ---------------------------------------------------------------- peak
def test_peak_known_figures(devices):
    figures = post.peak(peak_table(), FREQ, VDD)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    primary = 2 * 0.5 * 1.2 * 0.01 * math.cos(math.radians(20))
    assert figures["eff_pct"] == pytest.approx(100 * primary / (VDD * 10.2e-3), rel=1e-3)
    # drains: fundamental 1.103 VDD centred on 120 degrees, current 10 mA at 20 degrees
    assert figures["load_a_ohm"] == pytest.approx(4 / math.pi * math.cos(math.radians(30)) * VDD / 0.01, rel=1e-3)
    assert figures["load_b_deg"] == pytest.approx(-100, abs=0.05)
    assert figures["prim_a_ohm"] == pytest.approx(120, rel=1e-3)
    assert figures["prim_b_deg"] == pytest.approx(20, abs=0.05)
    assert figures["zero_cm_mv"] == pytest.approx(0, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-20, abs=0.1)
    assert figures["zero_a_deg"] == pytest.approx(60, abs=0.5)
    assert figures["idd_ma"] == pytest.approx(15.2, rel=1e-6)
    assert figures["dead_min_ps"] == pytest.approx(5, abs=0.3)
    assert figures["dead_max_ps"] == pytest.approx(8, abs=0.3)
    assert figures["vbst_err_mv"] == pytest.approx(30, abs=0.01)
    assert figures["bank_ox_v"] == pytest.approx(1.5, abs=0.01)
    assert figures["bank_ds_v"] == pytest.approx(1.5, abs=0.01)
    assert figures["vbst_ox_v"] == pytest.approx(1.55, abs=1e-6)
    assert figures["vbst_ds_v"] == pytest.approx(0.8, abs=1e-6)


def test_peak_worst_in_both_orders(devices):
    swapped = post.peak(peak_table(hd3_a=0.05, hd3_b=0.1, dead_a=8e-12, dead_b=5e-12), FREQ, VDD)
    assert swapped["hd3_dbc"] == pytest.approx(-20, abs=0.1)
    assert swapped["dead_min_ps"] == pytest.approx(5, abs=0.3)
    assert swapped["dead_max_ps"] == pytest.approx(8, abs=0.3)


def test_peak_overlap_is_negative(devices):
    figures = post.peak(peak_table(dead_a=-6e-12, dead_b=4e-12), FREQ, VDD)
    assert figures["dead_min_ps"] == pytest.approx(-6, abs=0.3)


def test_peak_reversed_primary_current_fails(devices):
    with pytest.raises(post.PostError):
        post.peak(peak_table(current_sign=-1.0), FREQ, VDD)


def test_peak_missing_column_fails(devices):
    table = peak_table()
    del table["i(vdd_mid)"]
    with pytest.raises(post.PostError):
        post.peak(table, FREQ, VDD)


def drain_load_table(lag_deg):
    """Drains whose fundamental lags the primary current by lag_deg, with the primary at 20 degrees."""
    table = peak_table()
    t = table["time"]
    w = 2 * math.pi * FREQ
    for branch in ("a", "b"):
        vdiff = 1.5 * np.cos(w * t - math.radians(20 + lag_deg))
        table[f"v(xdut.{branch}1)"] = VDD / 2 + vdiff / 2
        table[f"v(xdut.{branch}2)"] = VDD / 2 - vdiff / 2
        table[f"l.xdut.xcomb.lp{branch}#branch"] = 0.01 * np.cos(w * t - math.radians(20))
    return table


@pytest.mark.parametrize("lag_deg", [15.0, -15.0])
def test_peak_drain_load_sign(devices, lag_deg):
    figures = post.peak(drain_load_table(lag_deg), FREQ, VDD, [])
    assert figures["load_a_ohm"] == pytest.approx(150, rel=1e-4)
    assert figures["load_a_deg"] == pytest.approx(-lag_deg, abs=0.01)
    assert figures["prim_a_deg"] == pytest.approx(20, abs=0.01)


def zero_level_table(common_a, common_b, vmid=0.59):
    """Drains of both branches with a common mode common_x(t) over vmid, zero states centred on 120 and 300 deg."""
    t = timebase()
    table = {"time": t, "v(xdut.vmid)": np.full_like(t, vmid)}
    for branch, common in (("a", common_a), ("b", common_b)):
        vdiff = three_level(t - PERIOD / 4, VDD)
        table[f"v(xdut.{branch}1)"] = vmid + common(t) + vdiff / 2
        table[f"v(xdut.{branch}2)"] = vmid + common(t) - vdiff / 2
    return table


def swing(offset, amplitude):
    """offset + amplitude in the middle of the first zero state, offset - amplitude in the second."""
    return lambda t: offset + amplitude * np.cos(2 * math.pi * FREQ * t - math.radians(120))


@pytest.mark.parametrize("amplitude", [0.03, -0.03])
def test_zero_level_worst_zero_state(amplitude):
    table = zero_level_table(swing(0.02, amplitude), swing(0.0, 0.01))
    assert post.zero_level(table, FREQ, VDD) == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.04, -0.07), (-0.07, 0.04)])
def test_zero_level_worst_branch(first, second):
    table = zero_level_table(swing(first, 0.0), swing(second, 0.0))
    assert post.zero_level(table, FREQ, VDD) == pytest.approx(0.07, abs=1e-4)


def test_zero_level_worst_period():
    # one period of the measured window sits 80 mV high through its second zero state
    bump_at = (20 + 300 / 360) * PERIOD
    table = zero_level_table(lambda t: np.where(abs(t - bump_at) < 0.25 * PERIOD, 0.08, 0.01), swing(0.0, 0.0))
    assert post.zero_level(table, FREQ, VDD) == pytest.approx(0.08, abs=1e-4)


def test_zero_level_against_vmid_not_half_vdd():
    table = zero_level_table(swing(0.0, 0.0), swing(0.0, 0.0), vmid=0.65)
    assert post.zero_level(table, FREQ, VDD) == pytest.approx(0.0, abs=1e-6)


def test_zero_level_missing_vmid_fails():
    table = zero_level_table(swing(0.0, 0.0), swing(0.0, 0.0))
    del table["v(xdut.vmid)"]
    with pytest.raises(post.PostError):
        post.zero_level(table, FREQ, VDD)


def test_zero_level_garbled_drain_fails():
    table = zero_level_table(swing(0.0, 0.0), swing(0.0, 0.0))
    table["v(xdut.b2)"][100] = math.nan
    with pytest.raises(measure.MeasureError):
        post.zero_level(table, FREQ, VDD)


def test_peak_zero_level_figure(devices):
    figures = post.peak(peak_table(common_a=0.03, common_b=-0.045), FREQ, VDD)
    assert figures["zero_cm_mv"] == pytest.approx(45, abs=0.1)


def test_peak_without_zero_states_leaves_a_note(devices):
    table = peak_table()
    t = table["time"]
    table["v(xdut.a1)"] = VDD / 2 + 0.55 * np.sign(np.cos(2 * math.pi * FREQ * t))
    table["v(xdut.a2)"] = VDD - table["v(xdut.a1)"]
    notes = []
    figures = post.peak(table, FREQ, VDD, notes)
    assert "zero_cm_mv" not in figures
    assert any(note.startswith("zero_cm_mv not measured") for note in notes)


# ---------------------------------------------------------------- outphasing law
def law_tables(off_theta, off_db, periods=24, early_gain=1.0):
    """Output of every angle on cos(theta/2), one angle off by off_db, the early part of each run scaled by early_gain."""
    t = timebase(periods)
    early = np.where(t < t[-1] - post.FUNC_PERIODS * PERIOD, early_gain, 1.0)
    tables = {}
    for theta in post.FUNC_ANGLES:
        gain = math.cos(math.radians(theta) / 2) * 10 ** ((off_db if theta == off_theta else 0) / 20)
        tables[theta] = {"time": t, "v(rfout)": 0.9 * gain * early * np.cos(2 * math.pi * FREQ * t + 0.4)}
    return tables


@pytest.mark.parametrize("off_theta, off_db", [(60, 0.3), (157, 0.3), (157, -0.3)])
def test_law_error_at_either_end(off_theta, off_db):
    figures = post.law(law_tables(off_theta, off_db), FREQ)
    assert figures["law_err_db"] == pytest.approx(0.3, abs=0.01)
    expected = 20 * math.log10(math.cos(math.radians(78.5))) + (off_db if off_theta == 157 else 0)
    assert figures["out_157_db"] == pytest.approx(expected, abs=0.01)


def test_law_reads_only_the_settled_periods():
    figures = post.law(law_tables(150, 0.2, periods=14, early_gain=2.0), FREQ)
    assert figures["law_err_db"] == pytest.approx(0.2, abs=0.01)


def test_law_record_ending_before_settling_fails():
    with pytest.raises(post.PostError):
        post.law(law_tables(60, 0.3, periods=12), FREQ)


def test_law_missing_angle_fails():
    tables = law_tables(60, 0.3)
    del tables[157]
    with pytest.raises(post.PostError):
        post.law(tables, FREQ)


# ---------------------------------------------------------------- skew
def test_skew_sign():
    t = timebase()
    w = 2 * math.pi * FREQ
    table = {"time": t}
    for branch, lag in (("a", 0.0), ("b", 2.0)):
        vdiff = np.cos(w * t - math.radians(lag))
        table[f"v(xdut.{branch}1)"] = 0.6 + vdiff / 2
        table[f"v(xdut.{branch}2)"] = 0.6 - vdiff / 2
    assert post.skew(table, FREQ)["skew_deg"] == pytest.approx(-2.0, abs=0.01)


# ---------------------------------------------------------------- start-up
def startup_table(tau_mid, tau_bst, mid_final=VDD / 2):
    t = np.linspace(0, 1.5e-6, 30001)
    start = 10e-9
    rising = t >= start
    table = {"time": t}
    table["v(mid_en)"] = np.interp(t, [0, start - 50e-12, start + 50e-12, t[-1]], [0, 0, VDD, VDD])
    table["v(vmid)"] = np.where(rising, mid_final * (1 - np.exp(-(t - start) / tau_mid)), 0.0)
    target = post.vbst_target(VDD)
    table["v(vbst)"] = np.where(rising, VDD + (target - VDD) * (1 - np.exp(-(t - start) / tau_bst)), VDD)
    return table


@pytest.mark.parametrize("tau_mid, tau_bst", [(100e-9, 20e-9), (20e-9, 100e-9)])
def test_startup_slower_rail_sets_figure(tau_mid, tau_bst):
    figures = post.startup(startup_table(tau_mid, tau_bst), VDD)
    target = post.vbst_target(VDD)
    expected = max(tau_mid * math.log(100), tau_bst * math.log((target - VDD) / (0.02 * target)))
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.01)


def test_startup_wrong_final_value_fails():
    with pytest.raises(measure.MeasureError):
        post.startup(startup_table(50e-9, 20e-9, mid_final=0.49 * VDD), VDD)


def test_startup_slow_rail_unsettled_at_end_fails():
    with pytest.raises(measure.MeasureError):
        post.startup(startup_table(600e-9, 20e-9), VDD)


# ---------------------------------------------------------------- halted phases
def test_halt_average_after_transient():
    t = np.linspace(0, 45e-9, 9001)
    spike = np.where(t < 10e-9, -50e-3, 0.0)
    table = {"time": t, "i(vdd)": spike - 0.1e-3, "i(vdd_pa)": np.full_like(t, -0.02e-3), "i(vdd_mid)": np.full_like(t, -0.3e-3)}
    assert post.halt(table)["idd_ma"] == pytest.approx(0.42, rel=1e-3)


def test_halt_short_record_fails():
    t = np.linspace(0, 30e-9, 601)
    table = {"time": t, "i(vdd)": 0 * t, "i(vdd_pa)": 0 * t, "i(vdd_mid)": 0 * t}
    with pytest.raises(post.PostError):
        post.halt(table)


# ---------------------------------------------------------------- command line
def test_main_missing_file_fails(tmp_path):
    assert post.main(["skew", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_main_garbled_file_fails(tmp_path):
    (tmp_path / "skew.dat").write_text(" time v(xdut.a1)\n 0.0 0.6\n 1e-12 garbage\n")
    assert post.main(["skew", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_main_prints_figures(tmp_path, capsys):
    t = timebase(12)
    w = 2 * math.pi * FREQ
    columns = [t]
    for lag in (0.0, 0.0, 1.0, 1.0):
        columns.append(0.6 + 0.5 * np.cos(w * t - math.radians(lag)) * (1 if len(columns) % 2 else -1))
    names = ["time", "v(xdut.a1)", "v(xdut.a2)", "v(xdut.b1)", "v(xdut.b2)"]
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    (tmp_path / "skew.dat").write_text(" ".join(names) + "\n" + rows + "\n")
    assert post.main(["skew", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("skew_deg = -1")


def test_peak_unformed_gates_leave_a_note(devices):
    table = peak_table()
    table["v(xdut.xb.xstage.g_zb)"] = np.zeros_like(table["time"])
    notes = []
    figures = post.peak(table, FREQ, VDD, notes)
    assert "dead_min_ps" not in figures
    assert any(note.startswith("dead time not measured") for note in notes)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
