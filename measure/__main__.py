import os
import sys

import numpy as np

from measure import frequency, waves
from measure.waves import MeasureError, NotSettledError, read_table

# half width of the self-test window
WINDOW_MV = 40.0
# band that OUT returns to after a change of HEAVY
BAND_MV = 1.5
# follower bands finer than 1%, printed only; the static offset exceeds them,
# so they are taken about OUT's own rest rather than the input
FINE_BANDS = (("01", 1e-3), ("002", 2e-4))
# span after a clock edge in which OUT's disturbance is sought, a third of
# the 32 kHz half period; OUT is back within 1 uV some 2 us after an edge
CLOCK_WINDOW_S = 5e-6
# the 0.02% band of the follower's 150 mV step, which a 12-bit sampling load needs
CLOCK_BAND_V = 30e-6


def openloop(folder):
    table = read_table(os.path.join(folder, "openloop.txt"), ["frequency", "gain_re", "gain_im"])
    gain = table["gain_re"] + 1j * table["gain_im"]
    ugb = frequency.unity_crossing(table["frequency"], gain)
    return {"gain_db": frequency.dc_gain_db(gain), "ugb_khz": ugb / 1e3}


def loopgain(folder):
    table = read_table(os.path.join(folder, "loopgain.txt"), ["frequency", "loop_re", "loop_im"])
    loop = table["loop_re"] + 1j * table["loop_im"]
    margin, crossing = frequency.phase_margin_deg(table["frequency"], loop)
    step = read_table(
        os.path.join(folder, "smallstep.txt"),
        ["time", "v(out)", "v(vin)", "step_at", "step_end"],
        lengths={"step_at": 1, "step_end": 1},
    )
    time, out, vin = step["time"], step["v(out)"], step["v(vin)"]
    start, end = step["step_at"][0], step["step_end"][0]
    # the output's own offset is the same on both sides of the step
    target = np.interp(start, time, out) + waves.tail_mean(time, vin, start, end) - np.interp(start, time, vin)
    figures = {"pm_deg": margin}
    gain_margin = frequency.gain_margin_db(table["frequency"], loop)
    if gain_margin is None:
        print("loopgain: the phase never reaches -180 degrees within the sweep", file=sys.stderr)
    else:
        figures["gain_margin_db"] = gain_margin[0]
    figures.update({
        "loop_ugb_khz": crossing / 1e3,
        "return_min": frequency.return_min(loop),
        "overshoot_pct": waves.overshoot_pct(time, out, start, end),
        "ringing_pct": waves.ringing_pct(time, out, start, end),
        "settle_small_us": waves.settling_time(time, out, start, end, target=target) * 1e6,
    })
    return figures


def noise(folder):
    table = read_table(os.path.join(folder, "noise.txt"), ["frequency", "inoise_spectrum"])
    density = frequency.spot_value(table["frequency"], table["inoise_spectrum"], 1e3)
    return {"vn_1k_nv": density * 1e9}


def idle(folder):
    table = read_table(os.path.join(folder, "idle.txt"), ["time", "v(vdd)", "supply_current"])
    settled = table["time"] >= 0.8 * table["time"][-1]
    time = table["time"][settled]
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("the last fifth of the idle record holds too few points")
    power = table["v(vdd)"][settled] * table["supply_current"][settled]
    # averaged over time, since the simulator crowds its steps around every edge
    return {"power_uw": float(np.trapezoid(power, time) / (time[-1] - time[0])) * 1e6}


def follower(folder):
    table = read_table(os.path.join(folder, "follower.txt"), ["time", "v(out)", "v(vin)", "edges"], lengths={"edges": 3})
    figures = step_settling(table)
    edges = table["edges"]
    for name, tolerance in FINE_BANDS:
        figures.update(fine_settling(table["time"], table["v(out)"], edges, name, tolerance))
    return figures


def follower_macro(folder):
    """The follower's 1% figures, OUT's largest disturbance at a clock edge in the settled half of each hold, and
    the longest time after such an edge until OUT is back within CLOCK_BAND_V of its level.

    The fine bands are left out: the clock's edges in the last 5% of a hold
    would set them.
    """
    columns = ["time", "v(out)", "v(vin)", "v(clk)", "v(vdd)", "edges"]
    table = read_table(os.path.join(folder, "follower_macro.txt"), columns, lengths={"edges": 3})
    figures = step_settling(table)
    time, out = table["time"], table["v(out)"]
    half = 0.5 * table["v(vdd)"][-1]
    clock = np.sort(np.concatenate([waves.crossings(time, table["v(clk)"], half, rising) for rising in (True, False)]))
    bounds = table["edges"]
    peaks, recoveries = [], []
    for start, end in zip(bounds, bounds[1:]):
        span = (0.5 * (start + end), end, CLOCK_WINDOW_S)
        try:
            peaks.append(waves.edge_disturbance(time, out, clock, *span))
            recoveries.append(waves.edge_recovery(time, out, clock, *span, CLOCK_BAND_V))
        except MeasureError as error:
            raise MeasureError(f"CLK: {error} in the settled half of the hold from {start * 1e6:.4g} us") from error
    figures["clock_disturbance_uv"] = max(peaks, key=abs) * 1e6
    figures["clock_recovery_ns"] = max(recoveries) * 1e9
    return figures


def step_settling(table):
    """1% settling of each edge of the follower's step to the input, and the settled error at each level."""
    time, out, vin = table["time"], table["v(out)"], table["v(vin)"]
    rise_start, fall_start, end = table["edges"]

    def rest(value, start, stop):
        # over time, since a clock edge in the tail crowds the simulator's steps about its spike
        return waves.time_mean(time, value, stop - 0.05 * (stop - start), stop)

    high = rest(vin, rise_start, fall_start)
    low = rest(vin, fall_start, end)
    error_high = rest(out, rise_start, fall_start) - high
    error_low = rest(out, fall_start, end) - low
    rising = waves.settling_time(time, out, rise_start, fall_start, target=high)
    falling = waves.settling_time(time, out, fall_start, end, target=low)
    return {
        "settle_rise_us": rising * 1e6,
        "settle_fall_us": falling * 1e6,
        "settle_us": max(rising, falling) * 1e6,
        "error_high_mv": error_high * 1e3,
        "error_low_mv": error_low * 1e3,
    }


def fine_settling(time, out, edges, name, tolerance):
    """Settling of each edge to a band about OUT's own rest at the end of its hold, in us.

    The rest is OUT's mean over the last 5% of the hold and the band a share of
    OUT's own step. An edge that still moves by more than the band over those
    5% has not settled: neither its figure nor the worse of the two is printed,
    and stderr says so.
    """
    figures = {}
    for edge, start, end in (("rise", edges[0], edges[1]), ("fall", edges[1], edges[2])):
        try:
            figures[f"settle_{name}_{edge}_us"] = waves.settling_time(time, out, start, end, tolerance) * 1e6
        except NotSettledError as error:
            print(f"follower: {error} ({edge}, {tolerance * 100:g}% band); "
                  f"settle_{name}_{edge}_us and settle_{name}_us left out", file=sys.stderr)
    if len(figures) == 2:
        figures[f"settle_{name}_us"] = max(figures.values())
    return figures


def startup(folder):
    table = read_table(
        os.path.join(folder, "startup.txt"),
        ["time", "v(vdd)", "v(out)", "v(vin)", "v(ready)", "window_stop"],
        lengths={"window_stop": 1},
    )
    time, supply, out = table["time"], table["v(vdd)"], table["v(out)"]
    end = table["window_stop"][0]
    full = supply[-1]
    at_90 = waves.crossings(time, supply, 0.9 * full)
    if at_90.size == 0:
        raise MeasureError("the supply never reaches 90%")
    ready = waves.crossings(time, table["v(ready)"], 0.5 * full)
    if ready.size == 0:
        raise MeasureError("READY never rises")
    if table["v(ready)"][-1] < 0.5 * full:
        raise MeasureError("READY is low at the end of the record")
    level = waves.tail_mean(time, table["v(vin)"], at_90[0], end)
    settled = at_90[0] + waves.settling_time(time, out, at_90[0], end, of_final=True, target=level)
    return {
        "ready_us": (max(settled, ready[-1]) - at_90[0]) * 1e6,
        "error_mv": (waves.tail_mean(time, out, at_90[0], end) - level) * 1e3,
    }


def selftest(folder):
    columns = ["time", "v(vdd)", "v(clk)", "v(test_en)", "v(ready)", "v(done)", "v(pass)"]
    table = read_table(os.path.join(folder, "selftest.txt"), columns)
    time, supply = table["time"], table["v(vdd)"]
    half = 0.5 * supply[-1]
    enable = waves.crossings(time, table["v(test_en)"], half)
    if enable.size == 0:
        raise MeasureError("TEST_EN never rises")

    # DONE and PASS hold until TEST_EN falls, so their last rise counts and earlier ones are power-up glitches
    done = waves.crossings(time, table["v(done)"], half)
    done = done[done > enable[0]]
    if done.size == 0:
        raise MeasureError("DONE never rises after TEST_EN")
    if table["v(done)"][-1] < half:
        raise MeasureError("DONE falls again before the end of the record")
    clock = waves.crossings(time, table["v(clk)"], half)
    figures = {
        "done_cycles": float(np.sum((clock > enable[0]) & (clock <= done[-1]))),
        "done_supply_v": float(np.interp(done[-1], time, supply)),
    }
    passed = waves.crossings(time, table["v(pass)"], half)
    passed = passed[passed > enable[0]]
    if passed.size and table["v(pass)"][-1] >= half:
        figures["pass_cycles"] = float(np.sum((clock > enable[0]) & (clock <= passed[-1])))
        figures["pass_supply_v"] = float(np.interp(passed[-1], time, supply))
    elif passed.size:
        print("selftest: PASS fell again before the end of the record", file=sys.stderr)
    else:
        print("selftest: PASS stayed low", file=sys.stderr)

    # READY against half of the supply as it ramps, which a slow ramp leaves far under its final value
    ready = waves.crossings(time, table["v(ready)"] - 0.5 * supply, 0.0)
    ready = ready[ready < done[-1]]
    if ready.size:
        figures["ready_supply_v"] = float(np.interp(ready[-1], time, supply))
    else:
        print("selftest: READY does not rise through half of the supply before DONE", file=sys.stderr)
    return figures


def trip(folder):
    columns = ["time", "v(vdd)", "v(out)", "v(above)", "v(below)", "low", "high", "span"]
    table = read_table(os.path.join(folder, "trip.txt"), columns, lengths={"span": 2})
    time, level = table["time"], table["v(out)"]
    begin, end = table["span"]
    half = 0.5 * table["v(vdd)"][-1]
    figures = {}
    for name, reference, rising in (("above", "low", True), ("below", "high", False)):
        at = waves.single_edge(time, table[f"v({name})"], half, begin, end, rising)
        offset = np.interp(at, time, level) - np.interp(at, time, table[reference])
        figures[f"{name}_offset_mv"] = offset * 1e3
        figures[f"{name}_margin_mv"] = WINDOW_MV - abs(offset) * 1e3
    return figures


def psrr(folder):
    table = read_table(os.path.join(folder, "psrr.txt"), ["frequency", "supply_re", "supply_im"])
    gain = table["supply_re"] + 1j * table["supply_im"]
    return {"psrr_db": -frequency.dc_gain_db(gain)}


def heavy_change(folder):
    table = read_table(
        os.path.join(folder, "heavy_change.txt"),
        ["time", "v(out)", "v(heavy)", "edges"],
        lengths={"edges": 3},
    )
    time, out, heavy = table["time"], table["v(out)"], table["v(heavy)"]
    bounds = [time[0], *table["edges"]]
    # heavy=1 runs the same edges inverted, so the pin itself tells a rise from a fall
    pin = [waves.tail_mean(time, heavy, start, end) for start, end in zip(bounds, bounds[1:])]
    # a change of state moves the pin by more than half its highest value
    if min(abs(pin[1] - pin[0]), abs(pin[2] - pin[1])) <= 0.5 * np.max(np.abs(heavy)):
        raise MeasureError("HEAVY does not change state at both edges")
    if (pin[1] > pin[0]) == (pin[2] > pin[1]):
        raise MeasureError("HEAVY changes the same way at both edges")
    figures, peaks = {}, []
    for index in (1, 2):
        start, end = bounds[index], bounds[index + 1]
        level = waves.tail_mean(time, out, bounds[index - 1], start)
        name = "change_rise_us" if pin[index] > pin[index - 1] else "change_fall_us"
        figures[name] = waves.recovery_time(time, out, start, end, level, BAND_MV * 1e-3) * 1e6
        peaks.append(waves.peak_excursion(time, out, start, end, level))
    return {
        "change_rise_us": figures["change_rise_us"],
        "change_fall_us": figures["change_fall_us"],
        "change_us": max(figures.values()),
        "change_peak_mv": max(peaks, key=abs) * 1e3,
    }


BENCHES = {
    "openloop": openloop,
    "loopgain": loopgain,
    "noise": noise,
    "idle": idle,
    "follower": follower,
    "follower_macro": follower_macro,
    "startup": startup,
    "selftest": selftest,
    "psrr": psrr,
    "trip": trip,
    "heavy_change": heavy_change,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        print(f"{argv[1]}: {', '.join(broken)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
