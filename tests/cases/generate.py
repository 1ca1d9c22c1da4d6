"""Writes the measurement test inputs into tests/cases as ngspice raw files.

Run by the tests themselves; the .raw files it makes are not kept in the repository.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 2e-9


def square(period, duty, count, start=0.0, step=None):
    """Trapezoidal square wave that rises at start, with 2 ns edges."""
    step = step or period / 400
    time = np.arange(0.0, start + count * period + period / 2, step)
    phase = np.mod(time - start, period)
    high = duty * period
    wave = np.where(phase < high, VDD, 0.0)
    rise = phase < EDGE
    fall = (phase >= high) & (phase < high + EDGE)
    wave = np.where(rise, VDD * phase / EDGE, wave)
    wave = np.where(fall, VDD * (1 - (phase - high) / EDGE), wave)
    wave[time < start] = 0.0
    return time, wave


def add_pulse(time, wave, at, width, level):
    wave = wave.copy()
    wave[(time >= at) & (time < at + width)] = level
    return wave


def write_raw(path, columns, binary=True):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: gosmet measurement case", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    kinds = {"time": "time"}
    header += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header + ["Binary:"]) + "\n").encode())
            handle.write(data.tobytes())
        else:
            handle.write(("\n".join(header + ["Values:"]) + "\n").encode())
            for index, row in enumerate(data):
                handle.write(f" {index}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())


def write_plots(path, plots):
    """Several plots in one binary raw file, as ngspice appends them. A plot is a name and its columns."""
    with open(path, "wb") as handle:
        for name, columns in plots:
            names = list(columns)
            points = len(np.atleast_1d(columns[names[0]]))
            complex_values = any(np.iscomplexobj(columns[column]) for column in names)
            header = ["Title: gosmet noise case", "Date: none", f"Plotname: {name}",
                      f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
                      f"No. Points: {points}", "Variables:"]
            header += [f"\t{index}\t{column}\tvoltage" for index, column in enumerate(names)]
            data = np.column_stack([np.atleast_1d(np.asarray(columns[column], dtype=complex)) for column in names])
            if complex_values:
                data = np.stack([data.real, data.imag], axis=-1)
            else:
                data = data.real
            handle.write(("\n".join(header + ["Binary:"]) + "\n").encode())
            handle.write(np.ascontiguousarray(data, dtype="<f8").tobytes())


# RAMP NOISE CASE
# 83 nA through 602 kohm, charging and net discharge currents of 2 Iin, flat spectra
RAMP_FREQUENCY = np.geomspace(10.0, 1e9, 161)
RAMP_CHARGE_PSD = 1e-25         # A^2/Hz at the charging output, without the resistor
RAMP_DISCHARGE_PSD = 4e-25      # A^2/Hz at the net discharge output
RAMP_GATE_PSD = 1e-14           # V^2/Hz at the mirror gate
RAMP_TRANSFER = 2.0             # A/A from the resistor to either output
RAMP_GATE_TRANSFER = 1e6        # V/A from the resistor to the mirror gate


def ramp_noise(path, body_noise=False):
    flat = np.ones_like(RAMP_FREQUENCY)
    sources = ["m.xmirror.xp_in.msky130_fd_pr__pfet_01v8_lvt", "r.xvtoi.xr.rend1"]
    if body_noise:
        sources.append("r.xvtoi.xr.rbody")
    totals = {"v(onoise_total)": 1e-9}
    totals.update({f"v(onoise_total.{name})" if name.startswith("m.") else f"v(onoise_total_{name})": 1e-10
                   for name in sources})
    write_plots(path, [
        ("Operating Point", {"v(top)": 0.05, "v(xvtoi.xr.t1)": 0.0499, "v(xvtoi.xr.t2)": 0.0417, "v(pgate)": 1.3, "v(ngate)": 0.5, "i(viin)": 83e-9,
                             "i(vcharge)": 166e-9, "i(vsink)": 332e-9}),
        ("AC Analysis", {"frequency": RAMP_FREQUENCY + 0j, "v(ocharge)": RAMP_TRANSFER * flat + 0j,
                         "v(onet)": RAMP_TRANSFER * flat + 0j, "v(pgate)": RAMP_GATE_TRANSFER * flat + 0j}),
        ("Integrated Noise", totals),
        ("Noise Spectral Density Curves", {"frequency": RAMP_FREQUENCY,
                                           "charge_density": np.sqrt(RAMP_CHARGE_PSD) * flat}),
        ("Noise Spectral Density Curves", {"frequency": RAMP_FREQUENCY,
                                           "discharge_density": np.sqrt(RAMP_DISCHARGE_PSD) * flat}),
        ("Noise Spectral Density Curves", {"frequency": RAMP_FREQUENCY,
                                           "gate_density": np.sqrt(RAMP_GATE_PSD) * flat}),
    ])


# POWER-UP AND OVERLOAD
# VDD ramps to 1.8 V in 10 us, so it reaches 1.62 V at 9 us. At 0.6 V in the nominal period is 2 us.

def powerup_run(path, hold, ratio):
    """A run released hold after 1.62 V, whose first full period ends ratio nominal periods later."""
    step = 2e-9
    release = 9e-6 + hold
    first_rise = release + 0.1e-6
    period = ratio * 2e-6 - 0.1e-6
    stop = release + 2.1 * 2e-6 + 2e-6
    time, wave = square(period, 0.5, int(np.ceil((stop - first_rise) / period)) + 1, start=first_rise, step=step)
    vdd = np.clip(time / 10e-6, 0.0, 1.0) * VDD
    vinit = np.where(time < release, vdd, np.clip(1 - (time - release) / 1e-9, 0.0, 1.0) * vdd)
    write_raw(path, {"time": time, "v(out)": wave, "v(vdd)": vdd, "v(vinit)": vinit,
                     "v(vin_source)": np.full(time.size, 0.6)})


def overload_run(path, away, periods):
    """VIN leaves 0.6 V for away at 1 us and comes back at 21 us; OUT then runs the given periods."""
    back = 21e-6
    edges = back + 3e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    step = 2e-9
    time = np.arange(0.0, edges[-1] + 0.5e-6, step)
    wave = np.zeros_like(time)
    for start, length in zip(edges[:-1], np.diff(edges)):
        wave[(time >= start) & (time < start + 0.5 * length)] = VDD
    vin = np.where((time >= 1e-6) & (time < back), away, 0.6)
    write_raw(path, {"time": time, "v(out)": wave, "v(vdd)": np.full(time.size, VDD), "v(vin_source)": vin})


# RESET PULSE
# OUT runs 2 us periods from 0.3 us, and VINIT rises 0.3 of a period after the rise at 4.3 us.

def pulse_run(path, width, ratio, assert_at=4.9e-6):
    """A pulse of width whose first full period after release ends ratio nominal periods later.

    With ratio None the run ends before the first full period does.
    """
    step = 2e-9
    release = assert_at + width
    periods = 5.0 if width < 0.3e-6 else 2.1
    stop = release + periods * 2e-6
    time = np.arange(0.0, stop, step)
    rises = list(np.arange(0.3e-6, assert_at, 2e-6))
    falls = [rise + 1e-6 for rise in rises if rise + 1e-6 < assert_at] + [assert_at + 10e-9]
    if ratio is not None:
        first, second = release + 0.1e-6, release + ratio * 2e-6
        later = list(np.arange(second, stop, 2e-6))
        rises += [first] + later
        falls += [0.5 * (first + second)] + [rise + 1e-6 for rise in later]
    wave = np.zeros_like(time)
    for rise in rises:
        fall = min((fall for fall in falls if fall > rise), default=stop)
        wave[(time >= rise) & (time < fall)] = VDD
    vinit = np.where((time < 0.2e-6) | ((time >= assert_at) & (time < release)), VDD, 0.0)
    write_raw(path, {"time": time, "v(out)": wave, "v(vdd)": np.full(time.size, VDD), "v(vinit)": vinit,
                     "v(vin_source)": np.full(time.size, 0.6)})


def pulse_cases(folder):
    cases = {
        # the 0.2 us pulse fails, the search passes down to 2 us and fails at 1 us
        "pulse_search": {0.2: 2.6, 10: 1.0, 5: 1.02, 3: 1.05, 2: 1.7, 1: None},
        # a short pulse passes where 0.5 us fails
        "pulse_nonmonotonic": {0.2: 1.8, 10: 1.0, 5: 1.0, 3: 1.0, 2: 1.1, 1: 1.9, 0.5: 2.3},
        "pulse_all_pass": {0.2: 1.05, 10: 1.0, 5: 1.0, 3: 1.0, 2: 1.0, 1: 1.0, 0.5: 1.01},
        # the search went on after a failure
        "pulse_overrun": {0.2: 2.6, 10: 1.0, 5: 2.2, 3: 1.7},
        # the search stopped without a failure
        "pulse_stopped": {0.2: 1.05, 10: 1.0, 5: 1.0},
        # even the longest pulse fails
        "pulse_failing": {0.2: 3.0, 10: 2.4},
    }
    for name, ratios in cases.items():
        runs = folder / name
        runs.mkdir(exist_ok=True)
        for width, ratio in ratios.items():
            pulse_run(runs / f"width{width:g}u.raw", width * 1e-6, ratio)

    # VINIT asserted while OUT is low, in a discharge ramp
    discharging = folder / "pulse_discharging"
    discharging.mkdir(exist_ok=True)
    for width, ratio in {0.2: 2.6, 10: 1.0, 5: 1.02, 3: 1.05, 2: 1.7, 1: None}.items():
        pulse_run(discharging / f"width{width:g}u.raw", width * 1e-6, ratio, assert_at=5.5e-6)

    truncated = folder / "pulse_truncated"
    truncated.mkdir(exist_ok=True)
    for width in (0.2, 10, 5, 3, 2, 1):
        good = (folder / "pulse_search" / f"width{width:g}u.raw").read_bytes()
        (truncated / f"width{width:g}u.raw").write_bytes(good if width != 2 else good[:len(good) // 2])


def recovery(folder):
    # a clean search, one that went on after its first passing hold, and one where no hold passes
    for name, ratios in (("powerup_search", (2.6, 1.1)), ("powerup_overrun", (1.2, 1.1)), ("powerup_failing", (3.0, 2.4))):
        runs = folder / name
        runs.mkdir(exist_ok=True)
        for hold, ratio in zip((1e-6, 2e-6), ratios):
            powerup_run(runs / f"hold{hold * 1e6:.0f}u.raw", hold, ratio)
    search = folder / "powerup_search"

    truncated = folder / "powerup_truncated"
    truncated.mkdir(exist_ok=True)
    powerup_run(truncated / "hold1u.raw", 1e-6, 2.6)
    good = (search / "hold2u.raw").read_bytes()
    (truncated / "hold2u.raw").write_bytes(good[:len(good) // 2])

    # from 0 V the fourth period is the first within 1%; from 0.7 V the third
    slow = 2e-6 * np.array([1.5, 1.2, 1.05, 1.008] + [1.0] * 8)
    quick = 2e-6 * np.array([0.9, 0.985] + [1.0] * 10)
    for name, low, high in (("overload", slow, quick), ("overload_swapped", quick, slow)):
        case = folder / name
        case.mkdir(exist_ok=True)
        overload_run(case / "from0.raw", 0.0, low)
        overload_run(case / "from0.7.raw", 0.7, high)

    # the run ends while the period still moves
    unsettled = folder / "overload_unsettled"
    unsettled.mkdir(exist_ok=True)
    overload_run(unsettled / "from0.raw", 0.0, 2e-6 * np.array([1.5, 1.2, 1.1, 1.05, 1.03, 1.02, 1.01, 1.0]))
    overload_run(unsettled / "from0.7.raw", 0.7, quick)

    garbled = folder / "overload_garbled"
    garbled.mkdir(exist_ok=True)
    (garbled / "from0.raw").write_bytes((folder / "overload" / "from0.raw").read_bytes())
    damaged = bytearray((folder / "overload" / "from0.7.raw").read_bytes())
    head = damaged.index(b"No. Variables")
    damaged[head:head + 13] = b"No. V\xffriables"[:13]
    (garbled / "from0.7.raw").write_bytes(bytes(damaged))


def generate(folder=HERE):
    folder = Path(folder)

    # known periods, in binary and in ASCII
    time, wave = square(2e-6, 0.5, 12)
    write_raw(folder / "square_2us.raw", {"time": time, "v(out)": wave})
    write_raw(folder / "square_2us_ascii.raw", {"time": time, "v(out)": wave}, binary=False)
    time, wave = square(24e-6, 0.5, 6)
    write_raw(folder / "square_24us.raw", {"time": time, "v(out)": wave})

    # a 30% duty wave
    time, wave = square(4e-6, 0.3, 10)
    write_raw(folder / "duty_30.raw", {"time": time, "v(out)": wave})

    # one runt that crosses both thresholds in the seventh low time
    time, wave = square(2e-6, 0.5, 12, step=1e-9)
    wave = add_pulse(time, wave, 13.4e-6, 5e-9, VDD)
    write_raw(folder / "runt.raw", {"time": time, "v(out)": wave})

    # a runt that stays between the thresholds, which the hysteresis ignores
    time, wave = square(2e-6, 0.5, 12, step=1e-9)
    wave = add_pulse(time, wave, 13.4e-6, 50e-9, 0.5 * VDD)
    write_raw(folder / "glitch_inside.raw", {"time": time, "v(out)": wave})

    # start-up: release at 1 us, first rise at 1.1 us, with and without a runt just after release
    time, wave = square(2e-6, 0.5, 6, start=1.1e-6, step=1e-9)
    write_raw(folder / "startup_clean.raw", {"time": time, "v(out)": wave})
    wave = add_pulse(time, np.where(time < 1.1e-6, 0.0, wave), 1.02e-6, 5e-9, VDD)
    write_raw(folder / "startup_runt.raw", {"time": time, "v(out)": wave})

    # ramp noise, with and without a noise source on the resistor's body
    ramp_noise(folder / "ramp_noise.raw")
    ramp_noise(folder / "ramp_noise_body.raw", body_noise=True)

    recovery(folder)
    pulse_cases(folder)

    # damaged files
    good = (folder / "square_2us.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(good[:len(good) * 2 // 3])
    garbled = bytearray(good)
    head = garbled.index(b"No. Points")
    garbled[head:head + 10] = b"No. P\xffnts"
    (folder / "garbled.raw").write_bytes(bytes(garbled))
    good = (folder / "ramp_noise.raw").read_bytes()
    (folder / "ramp_noise_truncated.raw").write_bytes(good[:len(good) * 2 // 3])
    text = (folder / "square_2us_ascii.raw").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (folder / "garbled_ascii.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    generate()
