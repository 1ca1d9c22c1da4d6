"""Datasheet plots, drawn from the figures that sign-off runs printed into their run folders.

python3 -m gosmet.plots CORNERS_SPEC POPULATION_SPEC OUTPUT_FOLDER

CORNERS_SPEC holds the linearity bench at the three corners, POPULATION_SPEC the model_trim samples at tt.
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from .post import LINEARITY_INPUTS

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class PlotError(Exception):
    pass


def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError as error:
            raise PlotError(f"{path}: {name} = {value} is not a number") from error
    return values


def transfer(spec, corner):
    """VIN in volts and f in kHz of the linearity bench at one corner."""
    values = figures(Path(spec) / "linearity" / corner / "post.log")
    points = sorted((int(match.group(1)), value) for name, value in values.items()
                    if (match := re.fullmatch(r"f_(\d+)mv_khz", name)))
    # the names carry whole millivolts, so the inputs are the bench's own
    if not np.allclose([millivolts for millivolts, _ in points], LINEARITY_INPUTS * 1000, atol=0.51):
        raise PlotError(f"linearity inputs at {corner} are not the ten of the bench")
    return LINEARITY_INPUTS, np.array([value for _, value in points])


def population(spec):
    """(error at code 64, error after trim) in percent for every sample of the model's trim."""
    folders = sorted((Path(spec) / "model_trim").glob("tt_*sample_*"))
    pairs = []
    for folder in folders:
        values = figures(folder / "command.log")
        if "error_pct" not in values or "error_code64_pct" not in values:
            raise PlotError(f"{folder} printed no trim error")
        pairs.append((values["error_code64_pct"], values["error_pct"]))
    if not pairs:
        raise PlotError(f"no model_trim samples under {spec}")
    return np.array(pairs).T


def draw(spec, population_spec, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(output)
    styles = {"tt": "-o", "slow_cold": "--s", "fast_hot": ":^"}

    def corners_plot(name, label, values):
        figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
        for corner in CORNERS:
            vin, khz = transfer(spec, corner)
            axis.plot(vin, values(vin, khz), styles[corner], markersize=3, label=corner)
        axis.set_xlabel("VIN (V)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(output / name)
        plt.close(figure)

    def deviation(vin, khz):
        fit = stats.linregress(vin, khz)
        return 100 * (khz - (fit.slope * vin + fit.intercept)) / khz[np.argmax(vin)]

    corners_plot("frequency.png", "f (kHz), code 64", lambda vin, khz: khz)
    corners_plot("deviation.png", "deviation from the best-fit line (% FS)", deviation)

    # GAIN ERROR BEFORE AND AFTER TRIM
    before, after = population(population_spec)
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    bins = np.arange(np.floor(min(before.min(), after.min())), np.ceil(max(before.max(), after.max())) + 0.1, 0.1)
    axis.hist(before, bins=bins, alpha=0.6, label="code 64, before trim")
    axis.hist(after, bins=bins, alpha=0.6, label="after trim, 2 ms gate")
    for limit in (-1, 1):
        axis.axvline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("error of f at 0.6 V (%)")
    axis.set_ylabel(f"samples of {before.size}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(output / "trim_population.png")
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m gosmet.plots CORNERS_SPEC POPULATION_SPEC OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        draw(*argv)
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
