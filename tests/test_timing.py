# ----------------------------------------------------------------------------
# test_timing.py  last-driver timing on waveforms of known answer
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from skyvane import measure, post

FREQ   = 2.44e9
PERIOD = 1 / FREQ
VDD    = 1.2
STEP   = PERIOD / 800
LAG    = PERIOD / 6


def square(t, delay):
    """Phase of 50% duty rising at delay (mod period), its edges a few samples long."""
    phase = np.mod(t - delay, PERIOD)
    value = np.where(phase < PERIOD / 2, VDD, 0.0)
    return np.convolve(value, np.ones(5) / 5, mode="same")


def three_level(t, start, end):
    """Differential drain whose zero states begin start after t1 and end end after t2."""
    phase = np.mod(t, PERIOD)
    z1, plus = start, LAG + end
    z2, minus = PERIOD / 2 + start, PERIOD / 2 + LAG + end
    v = np.where((phase >= plus) & (phase < z2), VDD, 0.0)
    v = np.where((phase >= minus) | (phase < z1), -VDD, v)
    return v


def table(start=50e-12, end=60e-12, za=40e-12, up=30e-12, dn=35e-12, drop=None):
    t = np.arange(0, 12 * PERIOD, STEP)
    vdiff = three_level(t, start, end)
    columns = {
        "time": t,
        "v(a1)": VDD / 2 + vdiff / 2,
        "v(a2)": VDD / 2 - vdiff / 2,
        "v(t1a)": square(t, 0.0),
        "v(t2a)": square(t, LAG),
        "v(xsta.g_za)": square(t, za),
        "v(xsta.g_up_a)": VDD - square(t, LAG + up),
        "v(xsta.g_dn_b)": square(t, LAG + dn),
    }
    if drop:
        del columns[drop]
    return measure.Table(columns.items())


def test_known_delays():
    figures = post.lastdrv(table(), FREQ, VDD)
    assert figures["start_ps"] == pytest.approx(50, abs=1.5)
    assert figures["end_ps"] == pytest.approx(60, abs=1.5)
    assert figures["offset_ps"] == pytest.approx(10, abs=2)
    assert figures["zero_deg"] == pytest.approx(60 + 10e-12 * FREQ * 360, abs=1)
    assert figures["za_on_ps"] == pytest.approx(40, abs=2)
    assert figures["up_on_ps"] == pytest.approx(30, abs=2)
    assert figures["dn_on_ps"] == pytest.approx(35, abs=2)


def test_offset_sign_follows_the_ends():
    early = post.lastdrv(table(start=70e-12, end=40e-12), FREQ, VDD)
    late = post.lastdrv(table(start=40e-12, end=70e-12), FREQ, VDD)
    assert early["offset_ps"] == pytest.approx(-30, abs=2)
    assert late["offset_ps"] == pytest.approx(30, abs=2)
    assert early["zero_deg"] < 60 < late["zero_deg"]


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        post.lastdrv(table(drop="v(xsta.g_za)"), FREQ, VDD)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "lastdrv.dat").write_text("time v(a1)\n0 0.1\n1e-12 abc\n")
    assert post.main(["lastdrv", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_missing_record_fails(tmp_path):
    assert post.main(["lastdrv", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
