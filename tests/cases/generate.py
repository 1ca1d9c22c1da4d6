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

    # damaged files
    good = (folder / "square_2us.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(good[:len(good) * 2 // 3])
    garbled = bytearray(good)
    head = garbled.index(b"No. Points")
    garbled[head:head + 10] = b"No. P\xffnts"
    (folder / "garbled.raw").write_bytes(bytes(garbled))
    text = (folder / "square_2us_ascii.raw").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (folder / "garbled_ascii.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    generate()
