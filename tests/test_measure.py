# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from skyvane import measure
from skyvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQ = 2.44e9
PERIOD = 1 / FREQ


# ---------------------------------------------------------------- signals
def three_level(periods, zero_deg=60.0, edge_deg=2.0, delay_deg=0.0, seed=1):
    """+1, 0, -1, 0 with linear edges centred on the state boundaries."""
    high = 180.0 - zero_deg
    corners = []
    for centre in (0.0, high, 180.0, 180.0 + high):
        corners += [centre - edge_deg / 2, centre + edge_deg / 2]
    levels = [0, 1, 1, 0, 0, -1, -1, 0]
    phase = numpy.concatenate([numpy.array(corners) + 360.0 * k for k in range(-1, periods + 1)])
    value = numpy.tile(levels, periods + 2).astype(float)

    # uneven sampling between the corners, as a simulator writes it
    generator = numpy.random.default_rng(seed)
    extra = numpy.sort(generator.uniform(0, 360.0 * periods, 40 * periods))
    grid = numpy.union1d(phase[(phase >= 0) & (phase <= 360.0 * periods)], extra)
    grid = numpy.union1d(grid, [0.0, 360.0 * periods])
    samples = numpy.interp(grid, phase, value)
    return (grid + delay_deg) / 360.0 * PERIOD, samples


def fine_time(periods, points=400):
    return numpy.linspace(0, periods * PERIOD, periods * points + 1)


# ---------------------------------------------------------------- read_table
def test_read_table_keys_and_values():
    table = measure.read_table(CASES / "wrdata_tran.txt")
    assert list(table) == ["time", "v(rfout)", "l.xdut.xcomb.lpa#branch"]
    assert len(table["TIME"]) == 59
    assert table["time"][1] == pytest.approx(1e-13)
    assert table["V(RFOUT)"][2] == pytest.approx(9.36109370e-06)
    assert table["L.xdut.XCOMB.lpa#Branch"][3] == pytest.approx(5.60399824e-07)
    assert "v(RfOut)" in table


def test_read_table_unknown_vector():
    table = measure.read_table(CASES / "wrdata_tran.txt")
    with pytest.raises(MeasureError):
        table["v(out_a)"]


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt", "no_header.txt",
                                  "short_row.txt", "garbled_value.txt", "one_row.txt"])
def test_read_table_rejects(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


# ---------------------------------------------------------------- window
def test_window_takes_last_periods():
    t = numpy.sort(numpy.random.default_rng(2).uniform(0, 10 * PERIOD, 3000))
    t = numpy.concatenate(([0.0], t, [10 * PERIOD]))
    v = numpy.sin(2 * math.pi * FREQ * t)
    uniform, values = measure.window(t, v, FREQ, 3, points=32)
    assert uniform.size == 96
    assert uniform[0] == pytest.approx(7 * PERIOD)
    assert uniform[1] - uniform[0] == pytest.approx(PERIOD / 32)
    assert uniform[-1] == pytest.approx(10 * PERIOD - PERIOD / 32)
    numpy.testing.assert_allclose(values, numpy.sin(2 * math.pi * FREQ * uniform), atol=5e-3)


def test_window_rejects_bad_records():
    t = fine_time(2)
    v = numpy.sin(2 * math.pi * FREQ * t)
    with pytest.raises(MeasureError):
        measure.window(t, v, FREQ, 3)
    with pytest.raises(MeasureError):
        measure.window(t, v[:-1], FREQ, 1)
    with pytest.raises(MeasureError):
        measure.window(t[::-1], v, FREQ, 1)
    bad = v.copy()
    bad[5] = math.nan
    with pytest.raises(MeasureError):
        measure.window(t, bad, FREQ, 1)
    with pytest.raises(MeasureError):
        measure.window(t, v, 0.0, 1)
    with pytest.raises(MeasureError):
        measure.window(t, v, FREQ, 1.5)


# ---------------------------------------------------------------- spectra
def test_phasor_of_three_level_wave():
    t, v = three_level(4)
    value = measure.phasor(t, v, FREQ, 3)
    edge = math.radians(2.0) / 2
    expected = 4 / math.pi * math.cos(math.radians(30)) * math.sin(edge) / edge
    assert abs(value) == pytest.approx(expected, rel=1e-6)
    # centre of the high state at 60 degrees
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(-60.0, abs=1e-6)


def test_phasor_follows_delay():
    t, v = three_level(4, delay_deg=25.0)
    value = measure.phasor(t, v, FREQ, 3)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(-85.0, abs=1e-6)


def test_phasor_of_cosine_harmonic():
    t = fine_time(4)
    v = 0.2 + 0.7 * numpy.cos(2 * math.pi * 2 * FREQ * t + 0.5)
    value = measure.phasor(t, v, FREQ, 2, harmonic=2)
    assert value == pytest.approx(0.7 * complex(math.cos(0.5), math.sin(0.5)), abs=1e-4)
    assert abs(measure.phasor(t, v, FREQ, 2)) < 1e-6


def test_harmonics_of_three_level_wave():
    t, v = three_level(4)
    assert measure.harmonic_dbc(t, v, FREQ, 3) < -80
    # fifth over first is (1/5)(cos 150 / cos 30) times the edge shaping
    edge = math.radians(2.0) / 2
    shaping = (math.sin(5 * edge) / (5 * edge)) / (math.sin(edge) / edge)
    expected = 20 * math.log10(shaping / 5)
    assert measure.harmonic_dbc(t, v, FREQ, 3, order=5) == pytest.approx(expected, abs=1e-4)


def test_harmonic_of_shifted_zero_state():
    # 130 degree states leave (4/3 pi) sin 195 deg against (4/pi) sin 65 deg
    t, v = three_level(4, zero_deg=50.0, edge_deg=0.01)
    expected = 20 * math.log10(math.sin(math.radians(15)) / (3 * math.sin(math.radians(65))))
    assert measure.harmonic_dbc(t, v, FREQ, 3) == pytest.approx(expected, abs=1e-3)


def test_fundamental_power_sign_and_scale():
    t = fine_time(5)
    omega = 2 * math.pi * FREQ
    v = 2.0 * numpy.cos(omega * t + 0.7) + 0.3 * numpy.cos(3 * omega * t)
    i = 0.5 * numpy.cos(omega * t + 0.7 - math.radians(60)) + 0.01
    assert measure.fundamental_power(t, v, i, FREQ, 4) == pytest.approx(0.25, rel=1e-4)
    assert measure.fundamental_power(t, v, -i, FREQ, 4) == pytest.approx(-0.25, rel=1e-4)


def test_mean_uses_last_periods():
    t = fine_time(6)
    omega = 2 * math.pi * FREQ
    x = 0.3 + numpy.cos(omega * t) + numpy.where(t < 2 * PERIOD, 5.0, 0.0)
    assert measure.mean(t, x, FREQ, 3) == pytest.approx(0.3, abs=1e-6)
    assert measure.mean(t, x, FREQ, 6) == pytest.approx(0.3 + 5 * 2 / 6, abs=3e-3)


# ---------------------------------------------------------------- phase
def test_phase_difference_wraps():
    a = complex(math.cos(math.radians(170)), math.sin(math.radians(170)))
    b = complex(math.cos(math.radians(-170)), math.sin(math.radians(-170)))
    assert measure.phase_difference_deg(a, b) == pytest.approx(-20.0)
    assert measure.phase_difference_deg(b, a) == pytest.approx(20.0)
    assert measure.phase_difference_deg(1j, -1j) == pytest.approx(180.0)
    assert measure.phase_difference_deg(-1j, 1j) == pytest.approx(180.0)
    assert measure.phase_difference_deg(2j, 1.0) == pytest.approx(90.0)


def test_phase_difference_needs_phasors():
    with pytest.raises(MeasureError):
        measure.phase_difference_deg(0, 1)
    with pytest.raises(MeasureError):
        measure.phase_difference_deg(complex(math.nan, 1), 1)


# ---------------------------------------------------------------- edges
def test_crossings_by_edge():
    t = numpy.linspace(0, 3e-9, 3001)
    v = numpy.sin(2 * math.pi * 1e9 * t + 0.1)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    shift = 0.1 / (2 * math.pi * 1e9)
    numpy.testing.assert_allclose(rises, [1e-9 - shift, 2e-9 - shift, 3e-9 - shift], atol=1e-14)
    numpy.testing.assert_allclose(falls, [0.5e-9 - shift, 1.5e-9 - shift, 2.5e-9 - shift], atol=1e-14)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "up")


def test_edge_delays_sign():
    t = fine_time(6)
    omega = 2 * math.pi * FREQ
    early = numpy.sin(omega * t + 1.0)
    late = numpy.sin(omega * (t - 50e-12) + 1.0)
    # the third rise lies within half a period of the end, so it is not paired
    forward = measure.edge_delays(t, early, 0.0, "rise", late, 0.0, "rise", FREQ, 3)
    numpy.testing.assert_allclose(forward, [50e-12] * 2, atol=1e-14)
    backward = measure.edge_delays(t, late, 0.0, "rise", early, 0.0, "rise", FREQ, 3)
    numpy.testing.assert_allclose(backward, [-50e-12] * 2, atol=1e-14)
    # a falling second signal crosses half a period minus the delay away
    opposite = measure.edge_delays(t, early, 0.0, "rise", late, 0.0, "fall", FREQ, 3)
    numpy.testing.assert_allclose(opposite, [50e-12 - PERIOD / 2] * 2, atol=1e-14)


def test_edge_delays_without_crossing():
    t = fine_time(4)
    omega = 2 * math.pi * FREQ
    with pytest.raises(MeasureError):
        measure.edge_delays(t, numpy.sin(omega * t), 0.0, "rise", numpy.full(t.size, 0.5), 0.0,
                            "rise", FREQ, 2)
    with pytest.raises(MeasureError):
        measure.edge_delays(t, numpy.full(t.size, -1.0), 0.0, "rise", numpy.sin(omega * t), 0.0,
                            "rise", FREQ, 2)


# ---------------------------------------------------------------- zero state
@pytest.mark.parametrize("zero_deg", [60.0, 45.0])
def test_zero_state_width(zero_deg):
    t, v = three_level(5, zero_deg=zero_deg, edge_deg=8.0)
    assert measure.zero_state_deg(t, 1.2 * v, FREQ, 4, 0.6) == pytest.approx(zero_deg, abs=1e-6)


def test_zero_state_cut_by_window():
    # the record ends inside a zero state, so one is split across the window
    t, v = three_level(5, edge_deg=8.0)
    keep = t <= 4.9 * PERIOD
    assert measure.zero_state_deg(t[keep], v[keep], FREQ, 3, 0.5) == pytest.approx(60.0, abs=1e-6)


def test_zero_state_count():
    t = fine_time(4)
    offset = 0.8 + 0.1 * numpy.sin(2 * math.pi * FREQ * t)
    with pytest.raises(MeasureError):
        measure.zero_state_deg(t, offset, FREQ, 3, 0.5)
    three_a_period = numpy.sin(2 * math.pi * 1.5 * FREQ * t)
    with pytest.raises(MeasureError):
        measure.zero_state_deg(t, three_a_period, FREQ, 2, 0.5)


@pytest.mark.parametrize("delay_deg", [0.0, 100.0])
def test_zero_state_middles(delay_deg):
    t, v = three_level(6, edge_deg=8.0, delay_deg=delay_deg)
    middles = measure.zero_state_middles(t, v, FREQ, 4, 0.5)
    start = t[-1] - 4 * PERIOD
    phases = numpy.sort((middles - start) / PERIOD * 360.0)
    expected = numpy.sort([(centre + delay_deg + 360.0 * k - (start / PERIOD * 360.0)) % 1440.0
                           for centre in (150.0, 330.0) for k in range(8)])
    expected = numpy.unique(numpy.round(expected, 9))
    numpy.testing.assert_allclose(phases, expected, atol=1e-6)


def test_zero_state_middle_of_a_cut_state():
    # the window starts and ends 24 degrees into the zero state centred on 330 degrees
    t, v = three_level(5, edge_deg=8.0)
    keep = t <= 4.9 * PERIOD
    middles = measure.zero_state_middles(t[keep], v[keep], FREQ, 3, 0.5)
    start = 1.9 * PERIOD
    inside = (middles - start) / PERIOD * 360.0
    numpy.testing.assert_allclose(numpy.sort(inside % 360.0), [6.0] * 3 + [186.0] * 3, atol=1e-6)
    assert numpy.all((middles >= start) & (middles <= 4.9 * PERIOD))


def test_zero_state_middles_need_two_a_period():
    t = fine_time(4)
    with pytest.raises(MeasureError):
        measure.zero_state_middles(t, numpy.sin(2 * math.pi * 1.5 * FREQ * t), FREQ, 2, 0.5)


# ---------------------------------------------------------------- stress
def test_stress_terminals():
    phase = numpy.linspace(0, 2 * math.pi, 401)
    drain = 0.6 + 0.9 * numpy.sin(phase)
    gate = numpy.full(phase.size, 1.0)
    source = numpy.full(phase.size, 0.2)
    body = numpy.full(phase.size, -0.5)
    oxide, drain_source = measure.stress(drain, gate, source, body)
    assert oxide == pytest.approx(1.5)
    assert drain_source == pytest.approx(1.3)
    # gate against drain is the largest once the body is at the source
    oxide, _ = measure.stress(drain, gate, source, source)
    assert oxide == pytest.approx(1.3)


def test_stress_rejects_unequal():
    with pytest.raises(MeasureError):
        measure.stress([0, 1], [0, 1], [0], [0, 1])
    with pytest.raises(MeasureError):
        measure.stress([], [], [], [])


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_exponential(sign):
    tau = 10e-9
    start = 20e-9
    t = numpy.linspace(0, 200e-9, 20001)
    v = 1.2 * (1 - sign * numpy.exp(-numpy.maximum(t - start, 0) / tau))
    expected = tau * math.log(100) * 1e9
    assert measure.settle_ns(t, v, 1.2, 0.01, start) == pytest.approx(expected, rel=1e-4)


def test_settle_failures():
    t = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, numpy.zeros(t.size), 1.2, 0.01, 0.0)
    ringing = 1.2 + 0.1 * numpy.cos(2 * math.pi * 0.1e9 * t)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, ringing, 1.2, 0.01, 0.0)


# ---------------------------------------------------------------- worst
def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0, 2.0], "max") == 3.0
    assert measure.worst([3.0, 1.0, 2.0], "max") == 3.0
    assert measure.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert measure.worst([3.0, 2.0, 1.0], "min") == 1.0
    assert measure.worst([-4.0, 2.0], "max") == 2.0
    assert measure.worst([2.0, -4.0], "min") == -4.0


def test_worst_rejects():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "largest")


def test_edge_delays_partner_past_the_end():
    # the last crossing of a sits 2 ps before the end, and its partner 4 ps later is not recorded
    t = fine_time(8)
    omega = 2 * math.pi * FREQ
    shift = PERIOD / 2 - 2e-12
    early = numpy.sin(omega * (t - shift))
    late = numpy.sin(omega * (t - shift - 4e-12))
    delays = measure.edge_delays(t, early, 0.0, "fall", late, 0.0, "fall", FREQ, 4)
    numpy.testing.assert_allclose(delays, 4e-12, atol=1e-14)
