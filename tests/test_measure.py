import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as benches
from measure import frequency, waves
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FOLLOWER = ["time", "v(out)", "edges"]
LN100 = math.log(100)
# measure_follower.txt steps 0.2 to 0.35 V at 20 us with tau 2 us and back at 120 us with tau 3 us
CASE_RISE_US = 2 * LN100
CASE_FALL_US = 3 * LN100


def write_table(path, names, columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def log_sweep(start, stop, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)


def first_order(t, at, initial, final, tau):
    return np.where(t <= at, initial, final + (initial - final) * np.exp(-(t - at) / tau))


def second_order(t, at, initial, final, zeta, wn):
    x = np.clip(t - at, 0, None)
    wd = wn * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * x))
    return initial + (final - initial) * shape


# second order at zeta 0.5: first peak and the valley after it, as shares of the step
RING_PEAK = 1 + math.exp(-math.pi * 0.5 / math.sqrt(0.75))
RING_VALLEY = 1 - math.exp(-2 * math.pi * 0.5 / math.sqrt(0.75))


def second_order_settling(zeta, wn, tolerance=0.01):
    """Last time a unit second-order step leaves the band, found on a fine grid."""
    x = np.linspace(0, 20 / (zeta * wn), 400001)
    y = second_order(x, 0.0, 0.0, 1.0, zeta, wn)
    return float(x[np.nonzero(np.abs(y - 1) > tolerance)[0][-1]])


def edge(t, at, low, high, width=20e-9):
    """A linear edge from low to high that passes its midpoint at `at`."""
    return low + (high - low) * np.clip((t - at) / width + 0.5, 0, 1)


def two_pole(f, gain, f1, f2):
    s = 1j * f
    return gain / ((1 + s / f1) * (1 + s / f2))


def ringing_loop(f):
    """One pole at 0.1 Hz into a resonance at 200 kHz that lifts the loop back through one."""
    s = 1j * f
    wn, zeta = 2e5, 0.05
    return 5e5 / (1 + s / 0.1) * wn**2 / (s**2 + 2 * zeta * wn * s + wn**2)


def three_pole(f, gain, pole):
    """Three equal real poles: the phase crosses -180 degrees at sqrt(3) pole, where |L| is gain / 8."""
    return gain / (1 + 1j * f / pole) ** 3


def dipping_loop(f, slope_db):
    """A made-up loop whose phase dips 60 degrees under -150 about 10 kHz and comes back.

    The phase crosses -180 degrees at 10^(4 -+ sqrt(ln 2)) Hz, where the magnitude,
    -30 dB at 10 kHz and falling slope_db a decade, gives margins of 30 -+ slope_db sqrt(ln 2).
    """
    x = np.log10(f)
    degrees = -150 / (1 + np.exp(-(x - 1) / 0.1)) - 60 * np.exp(-((x - 4) ** 2))
    return 10 ** ((-30 - slope_db * (x - 4)) / 20) * np.exp(1j * np.radians(degrees))


def loopgain_record(folder, loop, f):
    """loopgain.txt of the given loop, and a 10 mV step that settles as second order at zeta 0.5."""
    write_table(folder / "loopgain.txt", ["frequency", "loop_re", "loop_im"], [f, loop.real, loop.imag])
    t = np.arange(0, 80e-6 + 1e-12, 20e-9)
    # 1 mV of offset on both sides of a 10 mV input step
    v = second_order(t, 20e-6, 0.251, 0.261, 0.5, 2 * math.pi * 200e3)
    vin = np.where(t <= 20e-6, 0.25, 0.26)
    columns = [t, v, vin, np.full(t.size, 20e-6), np.full(t.size, 80e-6)]
    write_table(folder / "smallstep.txt", ["time", "v(out)", "v(vin)", "step_at", "step_end"], columns)


def heavy_record(folder, changes, rest=0.35, start_high=False, pin=0.9):
    """HEAVY changes at 100 and 300 us; OUT rests at `rest` and answers each change.

    changes holds, for each edge, (kick, tau, shift): OUT jumps by kick at the edge
    and relaxes with tau to a rest moved by shift from the one before. The first
    sample after an edge, 0.1 us on, holds the kick times exp(-0.1 us / tau).
    """
    t = np.round(np.arange(0, 500e-6 + 1e-12, 0.1e-6), 12)
    out = np.full(t.size, rest)
    for at, (kick, tau, shift) in zip([100e-6, 300e-6], changes):
        after = t > at
        out[after] += shift + kick * np.exp(-(t[after] - at) / tau)
    high = (t > 100e-6) & (t <= 300e-6)
    heavy = pin * (high != start_high)
    edges = np.zeros(t.size)
    edges[:3] = [100e-6, 300e-6, 500e-6]
    names = ["time", "v(out)", "v(vin)", "v(heavy)", "edges"]
    write_table(folder / "heavy_change.txt", names, [t, out, np.full(t.size, 0.35), heavy, edges])


def follower_record(folder, rise_tau, fall_tau, offset=0.0):
    """Input steps 0.2 to 0.35 V at 20 us and back at 120 us; the output follows with an offset."""
    t = np.round(np.arange(0, 220e-6 + 1e-12, 0.1e-6), 12)
    high = first_order(t, 20e-6, 0.2, 0.35, rise_tau)
    v = np.where(t <= 120e-6, high, first_order(t, 120e-6, high[t <= 120e-6][-1], 0.2, fall_tau)) + offset
    vin = np.where((t > 20e-6) & (t <= 120e-6), 0.35, 0.2)
    edges = np.zeros(t.size)
    edges[:3] = [20e-6, 120e-6, 220e-6]
    write_table(folder / "follower.txt", ["time", "v(out)", "v(vin)", "edges"], [t, v, vin, edges])


def startup_record(folder, out_tau, ready_edges, full=0.9, offset=0.0):
    """Supply ramp to full in 1 us, the output settling from the supply at 90% to the 0.25 V input, READY edges as (time, high)."""
    t = np.linspace(0, 301.1e-6, 3012)
    supply = np.clip(t / 1e-6, 0, 1) * full
    out = first_order(t, 0.9e-6, 0.0, 0.25 + offset, out_tau)
    vin = np.full(t.size, 0.25)
    ready = sum((edge(t, at, 0.0, full if high else -full, width=0.1e-6) for at, high in ready_edges), np.zeros(t.size))
    stop = np.full(t.size, t[-1])
    names = ["time", "v(vdd)", "v(out)", "v(vin)", "v(ready)", "window_stop"]
    write_table(folder / "startup.txt", names, [t, supply, out, vin, ready, stop])


def selftest_record(folder, done_at=17.7e-6, pass_at=12.7e-6, glitch_at=None, vdd=0.9, ramp=None, ready_at=2.2e-6,
                    pass_pulse_at=None, done_falls_at=None, columns=None):
    """A 1 MHz clock rising at n + 0.25 us; TEST_EN rises at 5.2 us; the supply is flat or ramps from zero over `ramp`."""
    t = np.round(np.arange(0, 20e-6, 5e-9), 12)
    supply = np.full(t.size, vdd) if ramp is None else vdd * np.clip(t / ramp, 0, 1)
    phase = np.mod(t - 0.25e-6, 1e-6)
    clock = vdd * np.clip(np.minimum(phase / 20e-9 + 0.5, (0.5e-6 - phase) / 20e-9 + 0.5), 0, 1)
    clock[t < 0.2e-6] = 0
    enable = edge(t, 5.2e-6, 0, vdd)
    ready = supply * edge(t, ready_at, 0, 1)
    done = edge(t, done_at, 0, vdd)
    if done_falls_at:
        done = np.minimum(done, edge(t, done_falls_at, vdd, 0))
    passed = edge(t, pass_at, 0, vdd) if pass_at else np.zeros(t.size)
    if pass_pulse_at:
        passed = np.maximum(passed, np.minimum(edge(t, pass_pulse_at, 0, vdd), edge(t, pass_pulse_at + 0.3e-6, vdd, 0)))
    if glitch_at:
        pulse = np.minimum(edge(t, glitch_at, 0, vdd), edge(t, glitch_at + 0.3e-6, vdd, 0))
        done, passed = np.maximum(done, pulse), np.maximum(passed, pulse)
    names = ["time", "v(vdd)", "v(clk)", "v(test_en)", "v(ready)", "v(done)", "v(pass)"]
    data = dict(zip(names, [t, supply, clock, enable, ready, done, passed]))
    names = columns or names
    write_table(folder / "selftest.txt", names, [data[name] for name in names])


# follower_macro's clock: 32 kHz from 10 us, so edges 4 to 6 fall in the settled half of the
# rising hold and 11 to 13 in that of the falling one; edge 7, at 116.8 us, leaves no full window
CLOCK_AT = 10e-6
CLOCK_HALF = 0.5 / 32768


def macro_record(folder, spikes, rise_tau=2e-6, fall_tau=3e-6, clock_stops=None, columns=None, vdd=0.9):
    """follower_record's step with the clock running; OUT jumps by spikes[k] from 10 to 30 ns after clock edge k.

    The record crowds 1 ns steps about each edge, as the simulator does.
    """
    count = round((220e-6 - CLOCK_AT) / CLOCK_HALF) + 1
    at = CLOCK_AT + np.arange(count) * CLOCK_HALF
    dense = (at[:, None] + np.arange(-50, 51)[None, :] * 1e-9).ravel()
    t = np.unique(np.round(np.concatenate([np.arange(0, 220e-6 + 1e-12, 0.1e-6), dense[dense <= 220e-6]]), 13))
    high = first_order(t, 20e-6, 0.2, 0.35, rise_tau)
    out = np.where(t <= 120e-6, high, first_order(t, 120e-6, np.interp(120e-6, t, high), 0.2, fall_tau))
    vin = np.where((t > 20e-6) & (t <= 120e-6), 0.35, 0.2)
    for k, size in spikes.items():
        out = out + np.where((t >= at[k] + 9.5e-9) & (t <= at[k] + 30.5e-9), size, 0.0)
    phase = np.mod(t - CLOCK_AT, 2 * CLOCK_HALF)
    clock = vdd * np.clip(np.minimum(phase / 1e-9 + 0.5, (CLOCK_HALF - phase) / 1e-9 + 0.5), 0, 1)
    clock[t < CLOCK_AT - 1e-9] = 0
    if clock_stops:
        clock[t > clock_stops] = 0
    edges = np.zeros(t.size)
    edges[:3] = [20e-6, 120e-6, 220e-6]
    names = ["time", "v(out)", "v(vin)", "v(clk)", "v(vdd)", "edges"]
    data = dict(zip(names, [t, out, vin, clock, np.full(t.size, vdd), edges]))
    names = columns or names
    write_table(folder / "follower_macro.txt", names, [data[name] for name in names])


# reading tables

def test_table_reads_columns_and_ignores_padding_of_short_vectors():
    table = waves.read_table(CASES / "measure_follower.txt", FOLLOWER, lengths={"edges": 3})
    assert table["time"].size == 881
    assert table["time"][1] == pytest.approx(0.25e-6)
    assert table["v(out)"][-1] == pytest.approx(0.2, abs=1e-6)
    assert table["edges"].tolist() == pytest.approx([20e-6, 120e-6, 220e-6])


def test_table_names_match_without_case():
    table = waves.read_table(CASES / "measure_follower.txt", ["TIME", "V(OUT)"])
    assert table["V(OUT)"][0] == pytest.approx(0.2)


def test_padding_counts_when_not_declared_short():
    with pytest.raises(MeasureError, match="edges that is not finite"):
        waves.read_table(CASES / "measure_follower.txt", FOLLOWER)


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_follower_text.txt", "not numbers"),
        ("measure_follower_ragged.txt", "do not match"),
        ("measure_follower_nan.txt", r"v\(out\) that is not finite"),
        ("measure_follower_nocolumn.txt", "no column edges"),
        ("measure_follower_short.txt", "fewer than 3 values of edges"),
        ("measure_absent.txt", "cannot read"),
    ],
)
def test_broken_table_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        waves.read_table(CASES / name, FOLLOWER, lengths={"edges": 3})


def test_table_of_one_row_raises(tmp_path):
    write_table(tmp_path / "idle.txt", ["time", "v(vdd)", "supply_current"], [[0.0], [0.9], [5e-6]])
    with pytest.raises(MeasureError, match="fewer than 2"):
        benches.idle(tmp_path)


def test_empty_file_raises(tmp_path):
    (tmp_path / "noise.txt").write_text("")
    with pytest.raises(MeasureError, match="0 rows"):
        benches.noise(tmp_path)


# crossings and settling

def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waves.crossings(t, v, 0.25).tolist() == pytest.approx([0.25, 2.25])
    assert waves.crossings(t, v, 0.25, rising=False).tolist() == pytest.approx([1.75, 3.75])


def test_crossings_of_signal_that_never_crosses_is_empty():
    t = np.linspace(0, 1, 11)
    assert waves.crossings(t, np.full(11, 0.2), 0.5).size == 0


@pytest.mark.parametrize("initial, final", [(0.2, 0.35), (0.35, 0.2)])
def test_first_order_settles_in_tau_ln100(initial, final):
    t = np.linspace(0, 100e-6, 10001)
    v = first_order(t, 10e-6, initial, final, 4e-6)
    assert waves.settling_time(t, v, 10e-6, 100e-6) == pytest.approx(4e-6 * LN100, rel=2e-3)


def test_settling_of_final_value_uses_band_of_final():
    t = np.linspace(0, 100e-6, 10001)
    # a step of 0.25 V to 0.5 V: the band of 5 mV is twice that of the step
    v = first_order(t, 0.0, 0.25, 0.5, 5e-6)
    assert waves.settling_time(t, v, 0.0, 100e-6, of_final=True) == pytest.approx(5e-6 * math.log(50), rel=2e-3)
    assert waves.settling_time(t, v, 0.0, 100e-6) == pytest.approx(5e-6 * LN100, rel=2e-3)


def test_slow_output_has_not_settled():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(waves.NotSettledError, match="not settled"):
        waves.settling_time(t, first_order(t, 0.0, 0.2, 0.35, 50e-6), 0.0, 100e-6)


def test_output_off_its_target_or_still_is_not_merely_unsettled():
    # the follower leaves out a finer band that is not reached, but fails on these
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="from its target") as off:
        waves.settling_time(t, first_order(t, 0.0, 0.2, 0.35, 1e-6), 0.0, 100e-6, target=0.3)
    with pytest.raises(MeasureError, match="did not move") as still:
        waves.settling_time(t, np.full(t.size, 0.2), 10e-6, 100e-6)
    assert not isinstance(off.value, waves.NotSettledError)
    assert not isinstance(still.value, waves.NotSettledError)


def test_flat_output_did_not_move():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="did not move"):
        waves.settling_time(t, np.full(t.size, 0.2), 10e-6, 100e-6)


def test_output_settled_before_start_takes_no_time():
    t = np.linspace(0, 100e-6, 1001)
    v = first_order(t, 0.0, 0.0, 0.25, 1e-6)
    assert waves.settling_time(t, v, 50e-6, 100e-6, of_final=True) == 0.0


def test_settling_window_outside_record_raises():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="outside"):
        waves.settling_time(t, first_order(t, 0.0, 0.2, 0.35, 1e-6), 10e-6, 120e-6)


@pytest.mark.parametrize("initial, final", [(0.25, 0.26), (0.26, 0.25)])
def test_overshoot_of_second_order_step(initial, final):
    zeta = 0.5
    t = np.arange(0, 80e-6 + 1e-12, 20e-9)
    v = second_order(t, 20e-6, initial, final, zeta, 2 * math.pi * 200e3)
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta**2))
    assert waves.overshoot_pct(t, v, 20e-6, 80e-6) == pytest.approx(expected, abs=0.05)
    assert 16 < expected < 17


@pytest.mark.parametrize("figure", [waves.overshoot_pct, waves.ringing_pct])
def test_first_order_step_has_no_overshoot_or_ringing(figure):
    t = np.arange(0, 80e-6, 20e-9)
    assert figure(t, first_order(t, 20e-6, 0.25, 0.26, 1e-6), 20e-6, 80e-6) == 0.0


@pytest.mark.parametrize("figure", [waves.overshoot_pct, waves.ringing_pct])
def test_flat_output_raises(figure):
    t = np.arange(0, 80e-6, 20e-9)
    with pytest.raises(MeasureError, match="did not move"):
        figure(t, np.full(t.size, 0.25), 20e-6, 80e-6)


@pytest.mark.parametrize("initial, final", [(0.25, 0.26), (0.26, 0.25)])
def test_ringing_is_first_peak_less_following_valley(initial, final):
    t = np.arange(0, 80e-6 + 1e-12, 5e-9)
    v = second_order(t, 20e-6, initial, final, 0.5, 2 * math.pi * 200e3)
    assert waves.ringing_pct(t, v, 20e-6, 80e-6) == pytest.approx(100 * (RING_PEAK - RING_VALLEY), abs=0.02)


def test_ringing_under_a_slow_tail_that_overshoot_misses():
    # three quarters of the step rings at zeta 0.5, a quarter creeps in with tau 100 us
    t = np.arange(0, 1.02e-3 + 1e-12, 5e-9)
    fast = second_order(t, 20e-6, 0.0, 0.75, 0.5, 2 * math.pi * 200e3)
    slow = first_order(t, 20e-6, 0.0, 0.25, 100e-6)
    v = 0.25 + 0.01 * (fast + slow)
    assert waves.overshoot_pct(t, v, 20e-6, 1.02e-3) == pytest.approx(0.0, abs=1e-3)
    # the tail rises 0.7% of the step between the fast peak and its valley
    ringing = waves.ringing_pct(t, v, 20e-6, 1.02e-3)
    assert 0.75 * 100 * (RING_PEAK - RING_VALLEY) - 0.8 < ringing < 0.75 * 100 * (RING_PEAK - RING_VALLEY) - 0.5


def test_settling_to_a_given_target():
    t = np.arange(0, 100e-6, 0.1e-6)
    v = first_order(t, 10e-6, 0.2, 0.3505, 4e-6)
    # band 1.5 mV about 0.35 V, entered 2 mV short of the rest
    assert waves.settling_time(t, v, 10e-6, 99e-6, target=0.35) == pytest.approx(4e-6 * math.log(150.5 / 2.0), rel=2e-3)
    with pytest.raises(MeasureError, match="from its target"):
        waves.settling_time(t, v, 10e-6, 99e-6, target=0.348)


@pytest.mark.parametrize("kick", [5e-3, -5e-3])
def test_recovery_of_exponential_to_fixed_band(kick):
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    v = 0.3 + kick * np.exp(-t / 10e-6)
    assert waves.recovery_time(t, v, 0.0, 200e-6, 0.3, 1.5e-3) == pytest.approx(10 * math.log(5 / 1.5) * 1e-6, rel=2e-3)
    assert waves.peak_excursion(t, v, 0.0, 200e-6, 0.3) == pytest.approx(kick, rel=1e-9)


def test_recovery_within_band_takes_no_time():
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    v = 0.3 + 1e-3 * np.exp(-(t - 50e-6) / 10e-6) * (t >= 50e-6)
    assert waves.recovery_time(t, v, 50e-6, 200e-6, 0.3, 1.5e-3) == 0.0


def test_recovery_counts_from_window_start():
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    v = 0.3 + np.where(t > 50e-6, 5e-3 * np.exp(-(t - 50e-6) / 10e-6), 0.0)
    assert waves.recovery_time(t, v, 50e-6, 200e-6, 0.3, 1.5e-3) == pytest.approx(10 * math.log(5 / 1.5) * 1e-6, rel=2e-3)


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_recovery_to_other_rest_raises(shift):
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    v = 0.3 + shift + 5e-3 * np.exp(-t / 10e-6)
    with pytest.raises(MeasureError, match="outside the band"):
        waves.recovery_time(t, v, 0.0, 200e-6, 0.3, 1.5e-3)


def test_recovery_that_leaves_band_again_in_tail_raises():
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    v = 0.3 + 2e-3 * ((t > 195e-6) & (t < 197e-6))
    with pytest.raises(MeasureError, match="outside the band"):
        waves.recovery_time(t, v, 0.0, 200e-6, 0.3, 1.5e-3)


def test_recovery_window_outside_record_raises():
    t = np.round(np.arange(0, 200e-6 + 1e-12, 0.1e-6), 12)
    with pytest.raises(MeasureError, match="outside the record"):
        waves.recovery_time(t, np.full(t.size, 0.3), 100e-6, 300e-6, 0.3, 1.5e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        waves.peak_excursion(t, np.full(t.size, 0.3), 100e-6, 300e-6, 0.3)


def test_overshoot_window_outside_record_raises():
    t = np.arange(0, 80e-6, 20e-9)
    with pytest.raises(MeasureError, match="too few points"):
        waves.overshoot_pct(t, np.full(t.size, 0.25), 100e-6, 120e-6)


def test_time_mean_weights_by_time_not_by_sample():
    # a ramp whose samples crowd near 0.7; the mean over 0.25 to 0.75 is its midpoint
    t = np.unique(np.concatenate([np.linspace(0, 1, 11), np.linspace(0.69, 0.71, 201)]))
    assert waves.time_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)
    assert waves.time_mean(t, 2 * t, 0.65, 0.7) == pytest.approx(1.35, rel=1e-12)


def edge_record(first_uv, second_uv):
    """A 1 uV/us drift with spikes 100 ns after edges at 20 and 50 us, and a larger one at 80 us."""
    t = np.round(np.arange(0, 100e-6 + 1e-12, 10e-9), 13)
    value = 0.35 + t
    for at, size in ((20e-6, first_uv), (50e-6, second_uv), (80e-6, 500.0)):
        value = value + np.where(np.isclose(t, at + 100e-9, rtol=0, atol=1e-12), size * 1e-6, 0.0)
    return t, value


@pytest.mark.parametrize("first_uv, second_uv, expected_uv", [(50, -80, -74.9), (80, -50, 85.1)])
def test_edge_disturbance_from_level_before_each_edge(first_uv, second_uv, expected_uv):
    # each spike stands on the drift of 5.1 uV since the middle of the 10 us before its edge;
    # the edge at 80 us leaves no full window before 85 us, and its spike is not counted
    t, value = edge_record(first_uv, second_uv)
    peak = waves.edge_disturbance(t, value, [20e-6, 50e-6, 80e-6], 10e-6, 85e-6, 10e-6)
    assert peak * 1e6 == pytest.approx(expected_uv, rel=1e-4)


def test_edge_disturbance_counts_no_edge_before_start():
    t, value = edge_record(50, -80)
    peak = waves.edge_disturbance(t, value, [20e-6, 50e-6], 30e-6, 85e-6, 10e-6)
    assert peak * 1e6 == pytest.approx(-74.9, rel=1e-4)


def test_edge_disturbance_without_edge_in_span_raises():
    t, value = edge_record(50, -80)
    with pytest.raises(MeasureError, match="no edge between"):
        waves.edge_disturbance(t, value, [20e-6, 50e-6, 80e-6], 55e-6, 85e-6, 10e-6)
    with pytest.raises(MeasureError, match="no level before"):
        waves.edge_disturbance(t, value, [5e-6], 2e-6, 85e-6, 10e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        waves.edge_disturbance(t, value, [20e-6], 10e-6, 120e-6, 10e-6)


def decay_record(first, second):
    """A level of 0.35 V with a decaying spike after edges at 20 and 50 us, each (size in uV, time constant in ns)."""
    t = np.round(np.arange(0, 80e-6 + 1e-12, 0.5e-9), 13)
    value = np.full(t.size, 0.35)
    for at, (size, tau) in ((20e-6, first), (50e-6, second)):
        after = t > at
        value[after] += size * 1e-6 * np.exp(-(t[after] - at) / (tau * 1e-9))
    return t, value


@pytest.mark.parametrize("first, second", [((200, 10), (-100, 40)), ((-100, 40), (200, 10))])
def test_edge_recovery_is_the_longest_return_to_the_band(first, second):
    # 40 ns ln(100 / 30) = 48.2 ns against 10 ns ln(200 / 30) = 19.0 ns, in either order and of either sign
    t, value = decay_record(first, second)
    longest = waves.edge_recovery(t, value, [20e-6, 50e-6], 10e-6, 70e-6, 5e-6, 30e-6)
    assert longest * 1e9 == pytest.approx(40 * math.log(100 / 30), abs=1.0)


def test_edge_recovery_inside_the_band_is_zero():
    t, value = decay_record((20, 10), (-25, 40))
    assert waves.edge_recovery(t, value, [20e-6, 50e-6], 10e-6, 70e-6, 5e-6, 30e-6) == 0.0


def test_edge_recovery_without_edge_raises():
    t, value = decay_record((200, 10), (100, 40))
    with pytest.raises(MeasureError, match="no edge between"):
        waves.edge_recovery(t, value, [20e-6, 50e-6], 55e-6, 70e-6, 5e-6, 30e-6)


# frequency figures

def test_one_pole_gain_and_unity_crossing():
    f = log_sweep(0.1, 100e6)
    gain = 1e4 / (1 + 1j * f / 50)
    assert frequency.dc_gain_db(gain) == pytest.approx(80.0, abs=1e-3)
    assert frequency.unity_crossing(f, gain) == pytest.approx(50 * math.sqrt(1e8 - 1), rel=1e-3)


def test_gain_below_one_at_lowest_frequency_raises():
    f = log_sweep(1, 1e6)
    with pytest.raises(MeasureError, match="below one"):
        frequency.unity_crossing(f, 0.5 / (1 + 1j * f / 100))


def test_gain_that_never_falls_to_one_raises():
    f = log_sweep(1, 1e6)
    with pytest.raises(MeasureError, match="never falls"):
        frequency.unity_crossing(f, 1e4 / (1 + 1j * f / 1e8))


@pytest.mark.parametrize(
    "f2, margin, crossing",
    [(1.5e6, 60.0, math.sqrt(3) / 2 * 1e6), (1e6 / math.sqrt(2), 45.0, 1e6 / math.sqrt(2))],
)
def test_phase_margin_of_two_pole_loop(f2, margin, crossing):
    f = log_sweep(1, 100e6)
    pm, ugb = frequency.phase_margin_deg(f, two_pole(f, 1e5, 10, f2))
    assert pm == pytest.approx(margin, abs=0.2)
    assert ugb == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_of_one_pole_loop_is_ninety():
    f = log_sweep(1, 100e6)
    pm, ugb = frequency.phase_margin_deg(f, 1e5 / (1 + 1j * f / 10))
    assert pm == pytest.approx(90.0, abs=0.1)
    assert ugb == pytest.approx(1e6, rel=1e-3)


def test_phase_margin_below_zero_past_minus_180():
    # three poles at 10 kHz cross one at 10 kHz tan 70 deg, where the phase is -210 deg
    f = log_sweep(1, 100e6)
    pm, ugb = frequency.phase_margin_deg(f, 1 / math.cos(math.radians(70)) ** 3 / (1 + 1j * f / 1e4) ** 3)
    assert pm == pytest.approx(-30.0, abs=0.2)
    assert ugb == pytest.approx(1e4 * math.tan(math.radians(70)), rel=2e-3)


def test_phase_margin_takes_least_over_crossings():
    fine = np.logspace(0, 8, 800001)
    loop = ringing_loop(fine)
    above = np.abs(loop) > 1
    exact = fine[np.nonzero(above[:-1] != above[1:])[0]]
    assert exact.size == 3
    phase = frequency.phase_deg(loop)
    margins = 180 + np.interp(exact, fine, phase)
    f = log_sweep(1, 100e6, per_decade=200)
    pm, ugb = frequency.phase_margin_deg(f, ringing_loop(f))
    assert pm == pytest.approx(margins.min(), abs=1.0)
    assert pm < margins[0] - 45
    assert ugb == pytest.approx(exact[-1], rel=2e-3)


def test_phase_margin_of_positive_feedback_raises():
    f = log_sweep(1, 100e6)
    with pytest.raises(MeasureError, match="not positive"):
        frequency.phase_margin_deg(f, -two_pole(f, 1e5, 10, 1.5e6))


@pytest.mark.parametrize("gain", [2.0, 16.0])
def test_gain_margin_of_three_pole_loop(gain):
    f = log_sweep(1, 100e6)
    margin, crossing = frequency.gain_margin_db(f, three_pole(f, gain, 1e4))
    assert margin == pytest.approx(20 * math.log10(8 / gain), abs=0.05)
    assert crossing == pytest.approx(math.sqrt(3) * 1e4, rel=2e-3)


def test_gain_margin_of_two_pole_loop_is_none():
    f = log_sweep(1, 100e6)
    assert frequency.phase_deg(two_pole(f, 1e5, 10, 1.5e6))[-1] < -179
    assert frequency.gain_margin_db(f, two_pole(f, 1e5, 10, 1.5e6)) is None


@pytest.mark.parametrize("slope_db, worst_at", [(10.0, 4 - math.sqrt(math.log(2))), (-10.0, 4 + math.sqrt(math.log(2)))])
def test_gain_margin_takes_least_over_crossings(slope_db, worst_at):
    f = log_sweep(1, 100e6)
    loop = dipping_loop(f, slope_db)
    crossings, _ = frequency.phase_crossings(f, loop)
    assert crossings == pytest.approx(10 ** (4 + np.array([-1, 1]) * math.sqrt(math.log(2))), rel=2e-3)
    margin, crossing = frequency.gain_margin_db(f, loop)
    assert margin == pytest.approx(30 - 10 * math.sqrt(math.log(2)), abs=0.05)
    assert crossing == pytest.approx(10**worst_at, rel=2e-3)


def test_gain_margin_of_positive_feedback_raises():
    f = log_sweep(1, 100e6)
    with pytest.raises(MeasureError, match="not positive"):
        frequency.gain_margin_db(f, -three_pole(f, 2.0, 1e4))


def test_gain_margin_of_zero_magnitude_raises():
    f = log_sweep(1, 100e6)
    loop = three_pole(f, 2.0, 1e4)
    loop[40] = 0
    with pytest.raises(MeasureError, match="not positive"):
        frequency.gain_margin_db(f, loop)


@pytest.mark.parametrize("gain", [2.0, 6.0])
def test_return_min_of_three_pole_loop(gain):
    fine = np.logspace(0, 8, 800001)
    exact = np.min(np.abs(1 + three_pole(fine, gain, 1e4)))
    f = log_sweep(1, 100e6, per_decade=50)
    least = frequency.return_min(three_pole(f, gain, 1e4))
    assert least == pytest.approx(exact, rel=2e-3)
    # no more than at the -180 degree crossing, nor than 1 at the top of the sweep
    assert least <= 1 - gain / 8 + 1e-3


def test_spot_value_between_points():
    f = log_sweep(10.5, 100e3, per_decade=7)
    assert 1e3 not in f
    density = 1e-6 / np.sqrt(f)
    assert frequency.spot_value(f, density, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-9)


def test_spot_value_outside_sweep_raises():
    f = log_sweep(10, 500, per_decade=10)
    with pytest.raises(MeasureError, match="outside"):
        frequency.spot_value(f, np.full(f.size, 1e-8), 1e3)


def test_spot_value_of_negative_density_raises():
    f = log_sweep(10, 100e3, per_decade=10)
    density = np.full(f.size, 1e-8)
    density[20] = -1e-8
    with pytest.raises(MeasureError, match="not positive"):
        frequency.spot_value(f, density, 1e3)


# bench figures

def test_openloop_figures(tmp_path):
    f = log_sweep(0.1, 100e6)
    gain = 1e4 / (1 + 1j * f / 50)
    write_table(tmp_path / "openloop.txt", ["frequency", "gain_re", "gain_im"], [f, gain.real, gain.imag])
    figures = benches.openloop(tmp_path)
    assert figures["gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["ugb_khz"] == pytest.approx(500.0, rel=1e-3)


def test_loopgain_figures(tmp_path, capsys):
    f = log_sweep(1, 100e6)
    loop_gain = two_pole(f, 1e5, 10, 1.5e6)
    loopgain_record(tmp_path, loop_gain, f)
    figures = benches.loopgain(tmp_path)
    assert "gain_margin_db" not in figures
    assert "never reaches -180" in capsys.readouterr().err
    assert figures["return_min"] == pytest.approx(np.min(np.abs(1 + loop_gain)))
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert figures["loop_ugb_khz"] == pytest.approx(866.0, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(16.30, abs=0.05)
    assert figures["ringing_pct"] == pytest.approx(100 * (RING_PEAK - RING_VALLEY), abs=0.05)
    assert figures["settle_small_us"] == pytest.approx(second_order_settling(0.5, 2 * math.pi * 200e3) * 1e6, rel=0.01)


def test_loopgain_gain_margin_and_return_min(tmp_path, capsys):
    f = log_sweep(1, 100e6)
    loopgain_record(tmp_path, three_pole(f, 2.0, 1e4), f)
    figures = benches.loopgain(tmp_path)
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(4), abs=0.05)
    fine = np.logspace(0, 8, 800001)
    assert figures["return_min"] == pytest.approx(np.min(np.abs(1 + three_pole(fine, 2.0, 1e4))), rel=0.01)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_loopgain_text.txt", "not numbers"),
        ("measure_loopgain_ragged.txt", "do not match"),
        ("measure_loopgain_nocolumn.txt", "no column loop_im"),
        (None, "cannot read"),
    ],
)
def test_loopgain_with_broken_record_raises(tmp_path, name, message):
    f = log_sweep(1, 100e6)
    loopgain_record(tmp_path, three_pole(f, 2.0, 1e4), f)
    (tmp_path / "loopgain.txt").unlink()
    if name:
        shutil.copy(CASES / name, tmp_path / "loopgain.txt")
    with pytest.raises(MeasureError, match=message):
        benches.loopgain(tmp_path)


def test_noise_figure_in_nanovolts(tmp_path):
    f = log_sweep(10, 100e3, per_decade=10)
    density = np.sqrt(4e-16 + 1e-12 / f)
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [f, density])
    assert benches.noise(tmp_path)["vn_1k_nv"] == pytest.approx(math.sqrt(4e-16 + 1e-15) * 1e9, rel=1e-6)


def test_psrr_is_minus_supply_gain(tmp_path):
    f = log_sweep(0.1, 1e6, per_decade=10)
    supply = 1e-3 / (1 + 1j * f / 1e3)
    write_table(tmp_path / "psrr.txt", ["frequency", "supply_re", "supply_im"], [f, supply.real, supply.imag])
    assert benches.psrr(tmp_path)["psrr_db"] == pytest.approx(60.0, abs=1e-3)


def test_idle_power_of_settled_tail(tmp_path):
    t = np.linspace(0, 200e-6, 1001)
    current = 5e-6 + 40e-6 * np.exp(-t / 10e-6)
    write_table(tmp_path / "idle.txt", ["time", "v(vdd)", "supply_current"], [t, np.full(t.size, 0.9), current])
    assert benches.idle(tmp_path)["power_uw"] == pytest.approx(4.5, rel=1e-4)


def test_idle_power_is_time_average_over_crowded_steps(tmp_path):
    # 1 us pulses of 45 uA every 10 us on 5 uA, sampled at 1 ns around each edge as the simulator does
    starts = np.array([161.1e-6, 171.1e-6, 181.1e-6, 191.1e-6])
    dense = [at + np.arange(-20, 21) * 1e-9 for at in np.concatenate([starts, starts + 1e-6])]
    t = np.unique(np.round(np.concatenate([np.arange(0, 200.1e-6, 0.2e-6), *dense]), 13))
    on = np.any((t[:, None] >= starts) & (t[:, None] < starts + 1e-6), axis=1)
    current = np.where(on, 50e-6, 5e-6)
    write_table(tmp_path / "idle.txt", ["time", "v(vdd)", "supply_current"], [t, np.full(t.size, 0.9), current])
    assert benches.idle(tmp_path)["power_uw"] == pytest.approx(0.9 * 9.5, rel=5e-3)


@pytest.mark.parametrize("rise_tau, fall_tau", [(3e-6, 2e-6), (2e-6, 3e-6)])
def test_follower_takes_slower_edge(tmp_path, rise_tau, fall_tau):
    follower_record(tmp_path, rise_tau, fall_tau)
    figures = benches.follower(tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(rise_tau * 1e6 * LN100, rel=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall_tau * 1e6 * LN100, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(max(rise_tau, fall_tau) * 1e6 * LN100, rel=2e-3)


def test_follower_case_file(tmp_path):
    shutil.copy(CASES / "measure_follower.txt", tmp_path / "follower.txt")
    figures = benches.follower(tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(CASE_RISE_US, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(CASE_FALL_US, rel=2e-3)
    assert figures["settle_01_rise_us"] == pytest.approx(2 * math.log(1000), rel=2e-3)
    assert figures["settle_002_us"] == pytest.approx(3 * math.log(5000), rel=2e-3)


@pytest.mark.parametrize("rise_tau, fall_tau, offset_uv", [(3e-6, 2e-6, 50.0), (2e-6, 3e-6, -50.0)])
def test_follower_fine_settling_to_own_rest_takes_slower_edge(tmp_path, rise_tau, fall_tau, offset_uv):
    # the offset exceeds the 30 uV band of 0.02%, so settling to the input would raise there
    # and read 4% short or long at 0.1%
    follower_record(tmp_path, rise_tau, fall_tau, offset=offset_uv * 1e-6)
    figures = benches.follower(tmp_path)
    for name, share in (("01", 1000), ("002", 5000)):
        rise, fall = rise_tau * 1e6 * math.log(share), fall_tau * 1e6 * math.log(share)
        assert figures[f"settle_{name}_rise_us"] == pytest.approx(rise, rel=2e-3)
        assert figures[f"settle_{name}_fall_us"] == pytest.approx(fall, rel=2e-3)
        assert figures[f"settle_{name}_us"] == pytest.approx(max(rise, fall), rel=2e-3)


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_follower_fine_band_not_reached_leaves_figure_out(tmp_path, capsys, slow_edge):
    # tau 14 us still moves 51 uV over the last 5 us of its hold: within 0.1% (150 uV), not 0.02% (30 uV)
    slow, fast = 14e-6, 2e-6
    follower_record(tmp_path, *((slow, fast) if slow_edge == "rise" else (fast, slow)))
    figures = benches.follower(tmp_path)
    other = "fall" if slow_edge == "rise" else "rise"
    assert f"settle_002_{slow_edge}_us" not in figures and "settle_002_us" not in figures
    assert figures[f"settle_002_{other}_us"] == pytest.approx(2 * math.log(5000), rel=2e-3)
    # 0.1% about the rest, which the mean of the last 5 us puts m short of the input
    m = 0.15 * 14 / 5 * (math.exp(-95 / 14) - math.exp(-100 / 14))
    expected = 14 * math.log(0.15 / (1e-3 * (0.15 - m) + m))
    assert figures[f"settle_01_{slow_edge}_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["settle_01_us"] == figures[f"settle_01_{slow_edge}_us"]
    assert figures["settle_us"] == pytest.approx(14 * LN100, rel=2e-3)
    err = capsys.readouterr().err
    assert err == (f"follower: the output has not settled by the end of the window ({slow_edge}, 0.02% band); "
                   f"settle_002_{slow_edge}_us and settle_002_us left out\n")


@pytest.mark.parametrize("offset_mv", [0.5, -0.5])
def test_follower_settles_to_input_and_prints_its_error(tmp_path, offset_mv):
    follower_record(tmp_path, 2e-6, 3e-6, offset=offset_mv * 1e-3)
    figures = benches.follower(tmp_path)
    assert figures["error_high_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert figures["error_low_mv"] == pytest.approx(offset_mv, abs=1e-3)
    # The band is 1.5 mV about the input. An edge that ends on the far side of
    # the input from its start enters the band 2 mV from the output's rest,
    # and the other edge 1 mV from it.
    beyond, short = math.log(150 / 2.0), math.log(150 / 1.0)
    rise, fall = (2 * beyond, 3 * short) if offset_mv > 0 else (2 * short, 3 * beyond)
    assert figures["settle_rise_us"] == pytest.approx(rise, rel=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall, rel=2e-3)


def test_follower_resting_off_its_input_has_not_settled(tmp_path):
    # the output settles to its own level, 24 mV under the input
    follower_record(tmp_path, 2e-6, 3e-6, offset=-24e-3)
    with pytest.raises(MeasureError, match="from its target"):
        benches.follower(tmp_path)


def test_follower_without_input_column_raises(tmp_path):
    shutil.copy(CASES / "measure_follower_nocolumn.txt", tmp_path / "follower.txt")
    with pytest.raises(MeasureError, match="no column"):
        benches.follower(tmp_path)


def test_follower_that_has_not_settled_raises(tmp_path):
    follower_record(tmp_path, 2e-6, 100e-6)
    with pytest.raises(MeasureError, match="not settled"):
        benches.follower(tmp_path)


@pytest.mark.parametrize(
    "spikes, expected_uv",
    [
        ({5: 120e-6, 12: -80e-6}, 120.0),
        ({5: 80e-6, 12: -120e-6}, -120.0),
        ({4: 50e-6, 6: -90e-6, 11: 30e-6, 13: 70e-6}, -90.0),
        ({4: -90e-6, 6: 50e-6, 11: 70e-6, 13: 30e-6}, -90.0),
        ({4: 30e-6, 11: 70e-6, 13: -50e-6}, 70.0),
    ],
)
def test_follower_macro_takes_largest_disturbance_of_both_holds(tmp_path, spikes, expected_uv):
    macro_record(tmp_path, spikes)
    figures = benches.follower_macro(tmp_path)
    assert figures["clock_disturbance_uv"] == pytest.approx(expected_uv, rel=1e-3)
    assert figures["settle_rise_us"] == pytest.approx(CASE_RISE_US, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(CASE_FALL_US, rel=2e-3)


def test_follower_macro_counts_only_edges_of_the_settled_halves(tmp_path):
    # 1 mV at the edge before the step, in each hold's first half, and at 116.8 us, whose window the fall cuts
    macro_record(tmp_path, {0: 1e-3, 2: 1e-3, 7: 1e-3, 9: -1e-3, 5: 40e-6, 12: -60e-6})
    assert benches.follower_macro(tmp_path)["clock_disturbance_uv"] == pytest.approx(-60.0, rel=1e-3)


def test_follower_macro_error_is_not_raised_by_a_spike_in_the_tail(tmp_path):
    # the spike at 116.8 us lies in the last 5 us of the rising hold on 1 ns steps:
    # a mean over samples reads it as 0.14 mV of error, a mean over time as 4 uV
    macro_record(tmp_path, {7: 1e-3, 12: 10e-6})
    figures = benches.follower_macro(tmp_path)
    assert figures["error_high_mv"] == pytest.approx(0.004, abs=1e-3)
    assert figures["error_low_mv"] == pytest.approx(0.0, abs=1e-6)


def test_follower_macro_prints_no_fine_bands(tmp_path):
    macro_record(tmp_path, {5: 40e-6})
    assert list(benches.follower_macro(tmp_path)) == [
        "settle_rise_us", "settle_fall_us", "settle_us", "error_high_mv", "error_low_mv", "clock_disturbance_uv",
        "clock_recovery_ns",
    ]


def test_follower_macro_with_clock_stopped_raises(tmp_path):
    macro_record(tmp_path, {5: 40e-6}, clock_stops=150e-6)
    with pytest.raises(MeasureError, match="CLK: no edge .* hold from 120 us"):
        benches.follower_macro(tmp_path)


def test_follower_macro_without_clock_column_raises(tmp_path):
    macro_record(tmp_path, {5: 40e-6}, columns=["time", "v(out)", "v(vin)", "v(vdd)", "edges"])
    with pytest.raises(MeasureError, match=r"no column v\(clk\)"):
        benches.follower_macro(tmp_path)


def test_heavy_change_of_exponential_recoveries(tmp_path):
    heavy_record(tmp_path, [(5e-3, 10e-6, 0.0), (-3e-3, 4e-6, 0.0)])
    figures = benches.heavy_change(tmp_path)
    assert figures["change_rise_us"] == pytest.approx(10 * math.log(5 / 1.5), rel=2e-3)
    assert figures["change_fall_us"] == pytest.approx(4 * math.log(2), rel=2e-3)
    assert figures["change_us"] == pytest.approx(10 * math.log(5 / 1.5), rel=2e-3)
    assert figures["change_peak_mv"] == pytest.approx(5.0 * math.exp(-0.01), rel=1e-6)


@pytest.mark.parametrize(
    "rise, fall, peak_mv",
    [
        ((-6e-3, 10e-6, 0.0), (4e-3, 20e-6, 0.0), -6.0 * math.exp(-0.01)),
        ((4e-3, 20e-6, 0.0), (-6e-3, 10e-6, 0.0), -6.0 * math.exp(-0.01)),
        ((6e-3, 10e-6, 0.0), (-4e-3, 20e-6, 0.0), 6.0 * math.exp(-0.01)),
    ],
)
def test_heavy_change_takes_slower_edge_and_larger_peak(tmp_path, rise, fall, peak_mv):
    heavy_record(tmp_path, [rise, fall])
    figures = benches.heavy_change(tmp_path)
    rise_us = rise[1] * 1e6 * math.log(abs(rise[0]) / 1.5e-3)
    fall_us = fall[1] * 1e6 * math.log(abs(fall[0]) / 1.5e-3)
    assert figures["change_rise_us"] == pytest.approx(rise_us, rel=2e-3)
    assert figures["change_fall_us"] == pytest.approx(fall_us, rel=2e-3)
    assert figures["change_us"] == pytest.approx(max(rise_us, fall_us), rel=2e-3)
    assert rise_us != pytest.approx(fall_us, rel=0.1)
    assert figures["change_peak_mv"] == pytest.approx(peak_mv, rel=1e-4)


def test_heavy_change_level_is_own_rest_before_each_edge(tmp_path):
    # OUT rests 8.8 mV under its input, 1 mV higher while HEAVY is high
    heavy_record(tmp_path, [(4e-3, 10e-6, 1e-3), (-3e-3, 5e-6, -1e-3)], rest=0.3412)
    figures = benches.heavy_change(tmp_path)
    # rise: 1 + 4 e^(-t/tau) mV falls to 1.5 mV; fall: -1 - 3 e^(-t/tau) mV about the raised rest rises to -1.5 mV
    assert figures["change_rise_us"] == pytest.approx(10 * math.log(8), rel=2e-3)
    assert figures["change_fall_us"] == pytest.approx(5 * math.log(6), rel=2e-3)
    assert figures["change_peak_mv"] == pytest.approx(1.0 + 4.0 * math.exp(-0.01), rel=1e-6)


def test_heavy_change_within_band_takes_no_time(tmp_path):
    heavy_record(tmp_path, [(1e-3, 10e-6, 0.0), (-1.2e-3, 10e-6, 0.0)])
    figures = benches.heavy_change(tmp_path)
    assert figures["change_rise_us"] == figures["change_fall_us"] == figures["change_us"] == 0.0
    assert figures["change_peak_mv"] == pytest.approx(-1.2 * math.exp(-0.01), rel=1e-6)


def test_heavy_change_inverted_record_names_edges_by_pin(tmp_path):
    # HEAVY starts high, so it falls at 100 us and rises at 300 us
    heavy_record(tmp_path, [(5e-3, 10e-6, 0.0), (-3e-3, 4e-6, 0.0)], start_high=True)
    figures = benches.heavy_change(tmp_path)
    assert figures["change_fall_us"] == pytest.approx(10 * math.log(5 / 1.5), rel=2e-3)
    assert figures["change_rise_us"] == pytest.approx(4 * math.log(2), rel=2e-3)


@pytest.mark.parametrize("changes", [[(5e-3, 10e-6, 2e-3), (0.0, 10e-6, -2e-3)], [(5e-3, 10e-6, 0.0), (-5e-3, 10e-6, -1.6e-3)]])
def test_heavy_change_that_does_not_recover_raises(tmp_path, changes):
    heavy_record(tmp_path, changes)
    with pytest.raises(MeasureError, match="outside the band"):
        benches.heavy_change(tmp_path)


def test_heavy_change_slower_than_its_window_raises(tmp_path):
    # still 1.9 mV out at the fall, 200 us on
    heavy_record(tmp_path, [(5e-3, 200e-6, 0.0), (0.0, 10e-6, 0.0)])
    with pytest.raises(MeasureError, match="outside the band"):
        benches.heavy_change(tmp_path)


@pytest.mark.parametrize("pin", [0.0, 0.9])
def test_heavy_change_with_stuck_pin_raises(tmp_path, pin):
    heavy_record(tmp_path, [(5e-3, 10e-6, 0.0), (-3e-3, 4e-6, 0.0)])
    lines = (tmp_path / "heavy_change.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[3] = f"{pin:.10e}"
    (tmp_path / "heavy_change.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="does not change state"):
        benches.heavy_change(tmp_path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_heavy_change_text.txt", "not numbers"),
        ("measure_heavy_change_ragged.txt", "do not match"),
        ("measure_heavy_change_nocolumn.txt", "no column edges"),
        (None, "cannot read"),
    ],
)
def test_heavy_change_with_broken_record_raises(tmp_path, name, message):
    if name:
        shutil.copy(CASES / name, tmp_path / "heavy_change.txt")
    with pytest.raises(MeasureError, match=message):
        benches.heavy_change(tmp_path)


@pytest.mark.parametrize(
    "out_tau, ready_at, expected_us",
    [(10e-6, 20e-6, 10 * LN100), (10e-6, 80e-6, 79.1), (20e-6, 30e-6, 20 * LN100)],
)
def test_startup_takes_later_of_settled_and_ready(tmp_path, out_tau, ready_at, expected_us):
    startup_record(tmp_path, out_tau, [(ready_at, True)])
    assert benches.startup(tmp_path)["ready_us"] == pytest.approx(expected_us, rel=2e-3)


def test_startup_prints_error_and_settles_to_input(tmp_path):
    startup_record(tmp_path, 10e-6, [(5e-6, True)], offset=1e-3)
    figures = benches.startup(tmp_path)
    assert figures["error_mv"] == pytest.approx(1.0, abs=1e-3)
    # band 2.5 mV about 0.25 V, reached from 0 V at 0.9 us on the way to 0.251 V
    assert figures["ready_us"] == pytest.approx(10 * math.log(251 / 3.5), rel=2e-3)


def test_startup_resting_off_its_input_raises(tmp_path):
    startup_record(tmp_path, 10e-6, [(5e-6, True)], offset=-24e-3)
    with pytest.raises(MeasureError, match="from its target"):
        benches.startup(tmp_path)


def test_startup_counts_last_rise_of_ready(tmp_path):
    startup_record(tmp_path, 10e-6, [(5e-6, True), (6e-6, False), (80e-6, True)])
    assert benches.startup(tmp_path)["ready_us"] == pytest.approx(79.1, rel=2e-3)


def test_startup_with_ready_low_at_end_raises(tmp_path):
    startup_record(tmp_path, 10e-6, [(5e-6, True), (6e-6, False)])
    with pytest.raises(MeasureError, match="READY is low"):
        benches.startup(tmp_path)


def test_startup_without_ready_raises(tmp_path):
    startup_record(tmp_path, 10e-6, [])
    with pytest.raises(MeasureError, match="READY never rises"):
        benches.startup(tmp_path)


def test_startup_with_supply_high_from_start_raises(tmp_path):
    t = np.linspace(0, 301.1e-6, 3012)
    out = first_order(t, 0.0, 0.0, 0.25, 10e-6)
    columns = [t, np.full(t.size, 0.9), out, np.full(t.size, 0.25), np.full(t.size, 0.9), np.full(t.size, t[-1])]
    write_table(tmp_path / "startup.txt", ["time", "v(vdd)", "v(out)", "v(vin)", "v(ready)", "window_stop"], columns)
    with pytest.raises(MeasureError, match="90%"):
        benches.startup(tmp_path)


def test_selftest_counts_clock_edges(tmp_path):
    selftest_record(tmp_path)
    figures = benches.selftest(tmp_path)
    assert (figures["done_cycles"], figures["pass_cycles"]) == (13.0, 8.0)
    assert figures["done_supply_v"] == figures["pass_supply_v"] == pytest.approx(0.9)


def test_selftest_ignores_glitches_before_enable(tmp_path):
    selftest_record(tmp_path, glitch_at=1e-6)
    figures = benches.selftest(tmp_path)
    assert (figures["done_cycles"], figures["pass_cycles"]) == (13.0, 8.0)


def test_selftest_counts_the_rise_that_holds(tmp_path):
    # counted from the pulse, it would read 4 cycles
    selftest_record(tmp_path, pass_pulse_at=8.7e-6)
    assert benches.selftest(tmp_path)["pass_cycles"] == 8.0


def test_selftest_pass_pulse_after_enable_is_no_pass(tmp_path, capsys):
    selftest_record(tmp_path, pass_at=None, pass_pulse_at=8.7e-6)
    figures = benches.selftest(tmp_path)
    assert "pass_cycles" not in figures and "pass_supply_v" not in figures
    assert "PASS fell again" in capsys.readouterr().err


def test_selftest_supply_at_each_rise_on_a_ramp(tmp_path):
    # the supply reaches 0.9 V at 20 us, so it reads 0.045 V a microsecond; READY rises at 0.279 V,
    # under half of the final supply, so a threshold at 0.45 V would read it late
    selftest_record(tmp_path, ramp=20e-6, ready_at=6.2e-6)
    figures = benches.selftest(tmp_path)
    assert figures["ready_supply_v"] == pytest.approx(0.279, abs=2e-3)
    assert figures["pass_supply_v"] == pytest.approx(0.5715, abs=2e-3)
    assert figures["done_supply_v"] == pytest.approx(0.7965, abs=2e-3)


def test_selftest_without_ready_leaves_figure_out(tmp_path, capsys):
    selftest_record(tmp_path, ready_at=19e-6)
    assert "ready_supply_v" not in benches.selftest(tmp_path)
    assert "READY does not rise" in capsys.readouterr().err


def test_selftest_without_pass_leaves_figure_out(tmp_path, capsys):
    selftest_record(tmp_path, pass_at=None)
    figures = benches.selftest(tmp_path)
    assert figures["done_cycles"] == 13.0 and "pass_cycles" not in figures
    assert "PASS stayed low" in capsys.readouterr().err


def test_selftest_without_done_raises(tmp_path):
    selftest_record(tmp_path, done_at=30e-6)
    with pytest.raises(MeasureError, match="DONE never rises"):
        benches.selftest(tmp_path)


def test_selftest_with_done_falling_again_raises(tmp_path):
    selftest_record(tmp_path, done_falls_at=19e-6)
    with pytest.raises(MeasureError, match="DONE falls again"):
        benches.selftest(tmp_path)


def test_selftest_without_ready_column_raises(tmp_path):
    selftest_record(tmp_path, columns=["time", "v(vdd)", "v(clk)", "v(test_en)", "v(done)", "v(pass)"])
    with pytest.raises(MeasureError, match=r"no column v\(ready\)"):
        benches.selftest(tmp_path)


def trip_record(folder, above_mv=2.0, below_mv=-3.0, above_rises=True, below_falls=True, chatter=False, stuck=False, vdd=0.9):
    """Output ramped 0.1 to 0.3 V from 200 us to 3.4 ms against references at 0.16 and 0.24 V."""
    t = np.round(np.arange(0, 3400e-6 + 1e-12, 1e-6), 12)
    out = np.interp(t, [200e-6, 3400e-6], [0.1, 0.3])
    low, high = np.full(t.size, 0.16), np.full(t.size, 0.24)

    def at_level(level):
        return np.interp(level, [0.1, 0.3], [200e-6, 3400e-6])

    above_at, below_at = at_level(0.16 + above_mv / 1e3), at_level(0.24 + below_mv / 1e3)
    above = edge(t, above_at, 0, vdd) if above_rises else edge(t, above_at, vdd, 0)
    below = edge(t, below_at, vdd, 0) if below_falls else edge(t, below_at, 0, vdd)
    if chatter:
        above = np.maximum(above, np.minimum(edge(t, 400e-6, 0, vdd), edge(t, 420e-6, vdd, 0)))
    if stuck:
        above = np.full(t.size, vdd)
    span = np.zeros(t.size)
    span[:2] = [200e-6, 3400e-6]
    names = ["time", "v(vdd)", "v(out)", "v(above)", "v(below)", "low", "high", "span"]
    write_table(folder / "trip.txt", names, [t, np.full(t.size, vdd), out, above, below, low, high, span])


@pytest.mark.parametrize("above_mv, below_mv", [(2.0, -3.0), (-3.0, 2.0), (12.5, 0.0)])
def test_trip_offsets_against_references(tmp_path, above_mv, below_mv):
    trip_record(tmp_path, above_mv, below_mv)
    figures = benches.trip(tmp_path)
    # 1 us steps of a ramp of 0.0625 mV/us
    assert figures["above_offset_mv"] == pytest.approx(above_mv, abs=0.05)
    assert figures["below_offset_mv"] == pytest.approx(below_mv, abs=0.05)
    assert figures["above_margin_mv"] == pytest.approx(40 - abs(above_mv), abs=0.05)
    assert figures["below_margin_mv"] == pytest.approx(40 - abs(below_mv), abs=0.05)


def test_trip_reads_references_at_the_edge(tmp_path):
    trip_record(tmp_path, 2.0, -3.0)
    table = (tmp_path / "trip.txt").read_text().splitlines()
    # the lower reference 10 mV higher from 1 ms to 2 ms, around the edge of ABOVE at 1.19 ms
    rows = [line.split() for line in table[1:]]
    for row in rows:
        if 1e-3 <= float(row[0]) < 2e-3:
            row[5] = f"{float(row[5]) + 0.01:.10e}"
    (tmp_path / "trip.txt").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = benches.trip(tmp_path)
    assert figures["above_offset_mv"] == pytest.approx(-8.0, abs=0.05)
    assert figures["above_margin_mv"] == pytest.approx(32.0, abs=0.05)
    assert figures["below_offset_mv"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize(
    "options, message",
    [
        ({"above_rises": False}, "falls where it must only rise"),
        ({"below_falls": False}, "rises where it must only fall"),
        ({"chatter": True}, "falls where it must only rise"),
        ({"stuck": True}, "rises 0 times"),
    ],
)
def test_trip_with_wrong_edges_raises(tmp_path, options, message):
    trip_record(tmp_path, **options)
    with pytest.raises(MeasureError, match=message):
        benches.trip(tmp_path)


def test_trip_with_comparators_swapped_raises(tmp_path):
    trip_record(tmp_path)
    lines = (tmp_path / "trip.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(above)", "v(swap)").replace("v(below)", "v(above)").replace("v(swap)", "v(below)")
    (tmp_path / "trip.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="falls where it must only rise"):
        benches.trip(tmp_path)


@pytest.mark.parametrize("name, message", [("measure_trip_garbled.txt", "do not match"), (None, "cannot read")])
def test_trip_with_broken_record_raises(tmp_path, name, message):
    if name:
        shutil.copy(CASES / name, tmp_path / "trip.txt")
    with pytest.raises(MeasureError, match=message):
        benches.trip(tmp_path)


# command line

def run_measure(argv, cwd, folder=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure", *argv], cwd=cwd, env=env, capture_output=True, text=True, timeout=30)


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_command_reads_working_folder(tmp_path):
    shutil.copy(CASES / "measure_follower.txt", tmp_path / "follower.txt")
    run = run_measure(["follower"], cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert list(figures) == [
        "settle_rise_us", "settle_fall_us", "settle_us", "error_high_mv", "error_low_mv",
        "settle_01_rise_us", "settle_01_fall_us", "settle_01_us",
        "settle_002_rise_us", "settle_002_fall_us", "settle_002_us",
    ]
    assert figures["settle_us"] == pytest.approx(CASE_FALL_US, rel=2e-3)
    assert run.stderr == ""


def test_command_leaves_out_fine_band_not_reached(tmp_path):
    follower_record(tmp_path, 2e-6, 14e-6)
    run = run_measure(["follower"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert "settle_002_fall_us" not in figures and "settle_002_us" not in figures
    assert "settle_002_rise_us" in figures and "settle_01_us" in figures
    assert "0.02% band" in run.stderr


def test_command_reads_signoff_folder(tmp_path):
    shutil.copy(CASES / "measure_follower.txt", tmp_path / "follower.txt")
    run = run_measure(["follower"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["settle_us"] == pytest.approx(CASE_FALL_US, rel=2e-3)


@pytest.mark.parametrize("name", ["measure_follower_text.txt", None])
def test_command_fails_on_broken_input(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "follower.txt")
    run = run_measure(["follower"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("follower: ")


def test_command_prints_follower_macro(tmp_path):
    macro_record(tmp_path, {5: -40e-6, 12: 25e-6})
    run = run_measure(["follower_macro"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["clock_disturbance_uv"] == pytest.approx(-40.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(CASE_FALL_US, rel=2e-3)


@pytest.mark.parametrize("garble", ["text", "ragged", None])
def test_command_fails_on_broken_follower_macro(tmp_path, garble):
    if garble:
        macro_record(tmp_path, {5: 40e-6})
        lines = (tmp_path / "follower_macro.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e-0", "x-0", 1) if garble == "text" else lines[500].rsplit(" ", 2)[0]
        (tmp_path / "follower_macro.txt").write_text("\n".join(lines) + "\n")
    run = run_measure(["follower_macro"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("follower_macro: ")


def test_command_prints_no_gain_margin_without_crossing(tmp_path):
    f = log_sweep(1, 100e6)
    loopgain_record(tmp_path, two_pole(f, 1e5, 10, 1.5e6), f)
    run = run_measure(["loopgain"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert "gain_margin_db" not in figures
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert "return_min" in figures and "settle_small_us" in figures
    assert run.stderr == "loopgain: the phase never reaches -180 degrees within the sweep\n"


def test_command_prints_heavy_change(tmp_path):
    heavy_record(tmp_path, [(5e-3, 10e-6, 0.0), (-3e-3, 4e-6, 0.0)])
    run = run_measure(["heavy_change"], cwd=ROOT, folder=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert list(figures) == ["change_rise_us", "change_fall_us", "change_us", "change_peak_mv"]
    assert figures["change_us"] == pytest.approx(10 * math.log(5 / 1.5), rel=2e-3)


def test_command_rejects_unknown_bench(tmp_path):
    run = run_measure(["offset"], cwd=tmp_path)
    assert run.returncode == 2
    assert "usage" in run.stderr


def test_command_fails_on_figure_that_is_not_finite(monkeypatch, capsys):
    monkeypatch.setitem(benches.BENCHES, "follower", lambda folder: {"settle_us": math.nan})
    assert benches.main(["measure", "follower"]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "settle_us not finite" in out.err
