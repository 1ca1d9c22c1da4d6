"""Figures from the raw files that the bench decks write into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import capacitance
from .measure import (MeasurementError, crossings, find_edges, first_crossing, first_period_ratio, last_step,
                      least_hold, least_width, linearity_pct, measure_wave, settling_periods, shift_pct,
                      worst_count)
from .rawfile import RawFileError, read_plot

RELEASE = 200e-9            # VINIT release in every macro bench
CORE_RELEASE = 300e-9       # VINIT release in the core bench
FULL_SCALE_HZ = 500e3       # nominal frequency at 0.6 V
FULL_SCALE_VIN = 0.6
LINEARITY_INPUTS = np.linspace(0.05, 0.6, 10)
STARTUP_PERIODS = 2.0       # the start-up row's limit, in nominal periods
SHORT_PULSE = 0.2e-6        # VINIT pulse run apart from the search in the reset pulse bench
PULSE_SEARCH = (10e-6, 5e-6, 3e-6, 2e-6, 1e-6, 0.5e-6)


def nominal_period(vin):
    return FULL_SCALE_VIN / (vin * FULL_SCALE_HZ)


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(path)


def settled(vector):
    """The DC level of a source node saved beside OUT."""
    return float(np.median(vector[-10:]))


def wave(name, periods=None):
    """Mean over whole periods after the first one that follows release.

    VIN and VDD are read back from the source nodes saved in the same file.
    """
    plot = read_plot(folder() / name)
    vin = settled(plot["v(vin_source)"])
    vdd = settled(plot["v(vdd)"])
    start = RELEASE + 0.5 * nominal_period(vin)
    return plot, vin, vdd, measure_wave(plot["time"], plot["v(out)"], vdd, start=start, periods=periods)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES

def function():
    _, _, _, full = wave("full_scale.raw")
    _, _, _, low = wave("low_end.raw")
    emit("f_fs_khz", full.frequency / 1e3)
    emit("f_low_khz", low.frequency / 1e3)
    emit("span_ratio", full.frequency / low.frequency)
    emit("duty_pct", full.duty_pct)
    emit("duty_low_pct", low.duty_pct)


def linearity():
    inputs, frequencies = [], []
    names = sorted(path.name for path in folder().glob("vin*.raw"))
    if len(names) != len(LINEARITY_INPUTS):
        raise MeasurementError(f"{len(names)} raw files of the {len(LINEARITY_INPUTS)} inputs")
    for name in names:
        _, vin, _, result = wave(name)
        inputs.append(vin)
        frequencies.append(result.frequency)
        emit(f"f_{vin * 1000:.0f}mv_khz", result.frequency / 1e3)
    if not np.allclose(sorted(inputs), LINEARITY_INPUTS, atol=2e-4):
        raise MeasurementError(f"inputs {inputs} are not the ten of the linearity row")
    emit("inl_pct", linearity_pct(inputs, frequencies))


def supply_shift():
    frequencies = {}
    for level in ("1.62", "1.8", "1.98"):
        _, _, vdd, result = wave(f"supply{level}.raw")
        if abs(vdd - float(level)) > 1e-3:
            raise MeasurementError(f"supply{level}.raw ran at {vdd} V")
        frequencies[level] = result.frequency
        emit(f"f_{vdd * 100:.0f}_khz", result.frequency / 1e3)
    emit("shift_pct", shift_pct(frequencies["1.62"], frequencies["1.98"], frequencies["1.8"]))


def power():
    plot, _, vdd, result = wave("power.raw")
    time = plot["time"]
    # whole periods only, from the first measured rising edge to the last
    begin = result.start
    end = result.start + result.periods.sum()
    inside = (time >= begin) & (time <= end)
    current = -np.trapezoid(plot["i(vdd)"][inside], time[inside]) / (end - begin)
    emit("supply_ua", current * 1e6)
    emit("power_uw", vdd * current * 1e6)


def startup():
    plot = read_plot(folder() / "startup.raw")
    vin = settled(plot["v(vin_source)"])
    vdd = settled(plot["v(vdd)"])
    ratio = first_period_ratio(plot["time"], plot["v(out)"], vdd, RELEASE, nominal_period(vin))
    emit("first_period_ratio", ratio)


def core():
    vl, vh = float(os.environ["SIGNOFF_VL"]), float(os.environ["SIGNOFF_VH"])
    charge = read_plot(folder() / "reset_charge.raw")
    discharge = read_plot(folder() / "reset_discharge.raw")
    # the VL source delivers the net discharge current and takes the charging current
    charge_current = capacitance.clamp_current(charge["time"], charge["i(vvl)"])
    discharge_current = -capacitance.clamp_current(discharge["time"], discharge["i(vvl)"])
    slopes = {}
    for word in capacitance.WORDS:
        plot = read_plot(folder() / f"ramp{word}.raw")
        slopes[word] = capacitance.ramps(plot["time"], plot["v(xdut.vcap)"], vl, vh, CORE_RELEASE)
    table = capacitance.capacitances(charge_current, discharge_current, slopes)
    emit("charge_ua", charge_current * 1e6)
    emit("discharge_ua", discharge_current * 1e6)
    for name, value in capacitance.summary(table).items():
        emit(name, value)


def powerup():
    runs = {}
    for path in sorted(folder().glob("hold*.raw")):
        plot = read_plot(path)
        time, vdd = plot["time"], plot["v(vdd)"]
        supply = settled(vdd)
        vin = settled(plot["v(vin_source)"])
        settle = first_crossing(time, vdd, 1.62 - 1e-3)
        release = crossings(time, plot["v(vinit)"], 0.5 * supply, rising=False)
        if release.size != 1:
            raise MeasurementError(f"{path.name}: {release.size} falls of VINIT, one expected")
        release = release[0]

        # OUT must stay low from the moment the supply is in range until the release
        edges = find_edges(time, plot["v(out)"], supply)
        early = edges.rising[(edges.rising > settle) & (edges.rising < release)]
        if early.size:
            raise MeasurementError(f"{path.name}: OUT rose at {early[0]:.4g} s, before the release")

        hold = release - settle
        try:
            runs[hold] = first_period_ratio(time, plot["v(out)"], supply, release, nominal_period(vin))
        except MeasurementError as error:
            print(f"hold {hold * 1e6:.3g} us: {error}")
            runs[hold] = None
    hold, ratio = least_hold(runs)
    for tried in sorted(runs):
        result = "no clean first period" if runs[tried] is None else f"{runs[tried]:.4g}"
        print(f"hold {tried * 1e6:.3g} us: first period ends {result} nominal periods after release")
    emit("hold_us", hold * 1e6)
    emit("first_period_ratio", ratio)


def reset_pulse():
    runs, phases = {}, []
    for path in sorted(folder().glob("width*.raw")):
        plot = read_plot(path)
        time, out = plot["time"], plot["v(out)"]
        supply = settled(plot["v(vdd)"])
        vin = settled(plot["v(vin_source)"])
        asserted = crossings(time, plot["v(vinit)"], 0.5 * supply, rising=True)
        released = crossings(time, plot["v(vinit)"], 0.5 * supply, rising=False)
        if asserted.size != 1 or released.size != 2:
            raise MeasurementError(f"{path.name}: VINIT rose {asserted.size} and fell {released.size} times, "
                                   "once and twice expected")
        asserted, release = asserted[0], released[1]

        # the part must run two full periods before the pulse, and OUT must be high at it
        edges = find_edges(time, out, supply)
        before = edges.rising[edges.rising < asserted]
        if before.size < 3:
            raise MeasurementError(f"{path.name}: {before.size} rising edges before the pulse, 3 needed")
        if np.any((edges.falling > before[-1]) & (edges.falling < asserted)):
            raise MeasurementError(f"{path.name}: OUT was low when VINIT rose, not in a charging ramp")
        phases.append((asserted - before[-1]) / (before[-1] - before[-2]))

        width = release - asserted
        try:
            runs[width] = first_period_ratio(time, out, supply, release, nominal_period(vin))
        except MeasurementError as error:
            print(f"width {width * 1e6:.3g} us: {error}")
            runs[width] = None
    if not runs:
        raise MeasurementError("no raw files of the pulse runs")
    width, ratio = least_width(runs, PULSE_SEARCH, SHORT_PULSE, STARTUP_PERIODS)
    for tried in sorted(runs):
        ratio_tried = runs[tried]
        if ratio_tried is None:
            result = "no clean first period, fails"
        else:
            verdict = "passes" if ratio_tried <= STARTUP_PERIODS else "fails"
            result = f"first period ends {ratio_tried:.4g} nominal periods after release, {verdict}"
        print(f"width {tried * 1e6:.3g} us: {result}")
    emit("width_us", width * 1e6)
    emit("first_period_ratio", ratio)
    emit("assert_phase", max(phases))
    short = runs[min(runs)]
    if short is not None:
        emit("short_ratio", short)


def overload():
    # Counted in final periods from the return, so a stall before the first edge counts as well.
    counts = []
    for name, tag in (("from0.raw", "low"), ("from0.7.raw", "high")):
        plot = read_plot(folder() / name)
        time = plot["time"]
        vdd = settled(plot["v(vdd)"])
        back = last_step(time, plot["v(vin_source)"])
        rising = find_edges(time, plot["v(out)"], vdd).rising
        rising = rising[rising > back]
        if rising.size == 0:
            raise MeasurementError(f"{name}: no rising edge after the return")
        index, final = settling_periods(rising)
        count = (rising[index - 1] - back) / final
        counts.append(count)
        emit(f"stall_{tag}_us", (rising[0] - back) * 1e6)
        emit(f"settle_index_{tag}", index)
        emit(f"settle_periods_{tag}", count)
        emit(f"final_{tag}_khz", 1e-3 / final)
    emit("settle_periods", worst_count(counts))


BENCHES = {"function": function, "linearity": linearity, "supply": supply_shift, "power": power,
           "startup": startup, "core": core,
           "powerup": powerup, "overload": overload, "reset_pulse": reset_pulse}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m gosmet.post {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (MeasurementError, RawFileError, KeyError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
