"""Shorter run settings against the long reference runs: each row's worst figure, the readings at the same
codes and the CPU time of every bench and corner.

    python3 -m gosmet.comparison [--jobs 4] [--out build/comparison] [--benches function,trim]
    python3 -m gosmet.comparison --reference /path/to/build/signoff/gosmet   (an earlier run as the reference)
"""

import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .measure import MeasurementError, measure_wave
from .post import RELEASE, nominal_period
from .rawfile import RawFileError, read_plot

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = {"gosmet": "signoff/gosmet.toml", "gosmet_core": "signoff/gosmet_core.toml"}
BENCHES = {"gosmet": ("function", "linearity", "power", "supply", "startup", "stability", "trim", "model",
                      "model_trim", "drift"),
           "gosmet_core": ("trim",)}
CORNERS = ("tt", "slow_cold", "fast_hot")

# REFERENCE SETTINGS
# The deck parameters that the shorter runs replaced, and the switch that gives the command benches their
# long runs back. Every other parameter keeps its CI value.
DECK_REFERENCE = {
    "function": {"full_step": 1e-9, "full_stop": 16e-6, "low_step": 4e-9, "low_stop": 150e-6},
    "linearity": {"run_periods": 6.2, "run_points": 11000, "step_ceiling": 4e-9},
    "power": {"run_step": 1e-9, "run_stop": 16e-6},
    "supply": {"run_step": 2e-9, "run_stop": 25e-6},
    "startup": {"run_periods": 3.5, "run_points": 8000, "step_ceiling": 4e-9},
}
COMMAND_REFERENCE = {"reference_runs": 1}
COMMAND_BENCHES = ("trim", "model", "model_trim", "drift")
OVERRIDES = set(COMMAND_REFERENCE).union(*DECK_REFERENCE.values())

READING = re.compile(r"^reading.*_n(\d+)_v(\d+)_s(\d+)(_slow)?\.raw$")
MODEL_PERIODS = 6           # the model bench reads its macro over six periods, the trim over ten


class ComparisonError(Exception):
    pass


# RUNS

def reference_arguments(bench):
    values = COMMAND_REFERENCE if bench in COMMAND_BENCHES else DECK_REFERENCE.get(bench, {})
    arguments = []
    for name, value in values.items():
        arguments += ["--at", f"{name}={value:g}"]
    return arguments


def timing_wrapper(folder):
    """An ngspice in front of the real one that appends each run's user and system seconds to ngspice.cpu."""
    real = shutil.which("ngspice")
    if real is None:
        raise ComparisonError("no ngspice on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec /usr/bin/time -a -o ngspice.cpu -f "%U %S" {real} "$@"\n')
    wrapper.chmod(0o755)
    return folder


def run_bench(config, bench, setting, out, jobs, wrapper):
    """One signoff sim of one bench at its rows' corners and samples; returns its command and CPU seconds.

    A bench that an earlier call of the comparison finished is not run again, and its CPU seconds are
    those recorded then, or None where none were.
    """
    folder = out / setting / f"{config}_{bench}"
    command = ["signoff", "sim", CONFIGS[config], bench, "-j", str(jobs), "--out", str(folder)]
    if setting == "reference":
        command += reference_arguments(bench)
    finished = out / setting / f"{config}_{bench}.cpu"
    if (folder / "spec" / "values.csv").exists():
        return " ".join(command), float(finished.read_text()) if finished.exists() else None
    environment = dict(os.environ, PATH=f"{wrapper}{os.pathsep}{os.environ['PATH']}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out / setting / f"{config}_{bench}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    # a missed row exits 1 and still leaves its figures, so only a run without a table is lost
    if not (folder / "spec" / "values.csv").exists():
        raise ComparisonError(f"{' '.join(command)} exited {done.returncode} and wrote no values.csv")
    finished.write_text(f"{seconds:.1f}\n")
    return " ".join(command), seconds


# FIGURES

def limits():
    """{row: (figure, least, greatest, stretch)} from every limits file of the configurations."""
    rows = {}
    for path in sorted((ROOT / "signoff").glob("*.limits.toml")):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("stretch", False))
    return rows


def plain_where(where):
    """The where label without the reference's overrides, so that both settings name a run alike."""
    return " ".join(word for word in where.split() if word.split("=")[0] not in OVERRIDES)


def outputs(folder, pattern):
    """Files under folder's spec folders, leaving out the copies that the faults ran in."""
    found = []
    for top, folders, _ in os.walk(folder, followlinks=True):
        if "spec" in folders and "faults" not in Path(top).parts:
            found += Path(top, "spec").glob(pattern)
    return sorted(found)


def config_of(path):
    """The configuration of a file under a spec folder, from the folder that holds spec."""
    holder = path.parts[path.parts.index("spec") - 1]
    for config in sorted(CONFIGS, key=len, reverse=True):
        if holder == config or holder.startswith(config + "_"):
            return config
    raise ComparisonError(f"{path} is not under a configuration's output folder")


def read_values(folder):
    """{row: {where: value}} from every values.csv under folder."""
    files = outputs(folder, "values.csv")
    if not files:
        raise ComparisonError(f"no values.csv under {folder}")
    table = {}
    for path in files:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ComparisonError(f"{path} has no row, where and value columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError as error:
                    raise ComparisonError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from error
                table.setdefault(line["row"], {})[plain_where(line["where"])] = value
    return table


def distance(value, least, greatest):
    """How far value stands inside its limits; negative where it is outside."""
    sides = [value - least] if least is not None else []
    sides += [greatest - value] if greatest is not None else []
    if not sides:
        raise ComparisonError("a row without limits")
    return min(sides)


def worst(values, least, greatest):
    """(where, value) of the figure nearest a limit."""
    if not values:
        raise ComparisonError("a row without figures")
    return min(values.items(), key=lambda item: (distance(item[1], least, greatest), item[0]))


def row_table(reference, candidate, rows):
    """One line a row: worst figure before and after, margin, the allowed tenth and the largest move."""
    lines = []
    for name, (figure, least, greatest, stretch) in rows.items():
        if name not in reference and name not in candidate:
            continue
        if name not in reference or name not in candidate:
            lines.append({"row": name, "missing": "reference" if name not in reference else "candidate"})
            continue
        common = set(reference[name]) & set(candidate[name])
        if not common:
            raise ComparisonError(f"row {name} has no run in common between the two settings")
        before_where, before = worst({where: reference[name][where] for where in common}, least, greatest)
        after_where, after = worst({where: candidate[name][where] for where in common}, least, greatest)
        margin = distance(before, least, greatest)
        largest = max(abs(candidate[name][where] - reference[name][where]) for where in common)
        lines.append({"row": name, "stretch": stretch, "before": before, "before_where": before_where,
                      "after": after, "after_where": after_where, "margin": margin, "allowed": abs(margin) / 10,
                      "worst_move": abs(after - before), "largest_move": largest,
                      "runs": len(common)})
    return lines


def group_of(where):
    """The corner of a where label, or the corner's samples."""
    words = where.split()
    return words[0] + (" samples" if "sample" in words else "")


def corner_table(reference, candidate, rows):
    """[(row, group, worst before, worst after, largest move)] at each corner and over each corner's samples."""
    lines = []
    for name, (_, least, greatest, _) in rows.items():
        if name not in reference or name not in candidate:
            continue
        groups = sorted({group_of(where) for where in reference[name]}, key=lambda group: (
            "samples" in group, CORNERS.index(group.split()[0]) if group.split()[0] in CORNERS else len(CORNERS)))
        for group in groups:
            before = {where: value for where, value in reference[name].items() if group_of(where) == group}
            after = {where: value for where, value in candidate[name].items() if group_of(where) == group}
            common = set(before) & set(after)
            if not common:
                continue
            largest = max(abs(after[where] - before[where]) for where in common)
            lines.append((name, group, worst(before, least, greatest)[1], worst(after, least, greatest)[1], largest,
                          len(common)))
    return lines


# READINGS AT THE SAME CODE

def reading_frequency(path, periods):
    match = READING.match(path.name)
    vin, vdd = int(match.group(2)) / 1000, int(match.group(3)) / 100
    plot = read_plot(path)
    start = RELEASE + 0.5 * nominal_period(vin)
    return measure_wave(plot["time"], plot["v(out)"], vdd, start=start, periods=periods).frequency


def readings(reference, candidate):
    """[(bench, run, file, before Hz, after Hz)] for every reading file that both settings wrote."""
    found = []
    earlier = {}
    for path in outputs(reference, "*/*/reading*.raw"):
        key = (config_of(path), path.parent.parent.name, plain_run(path.parent.name), path.name)
        earlier[key] = path
    for after_path in outputs(candidate, "*/*/reading*.raw"):
        if not READING.match(after_path.name):
            continue
        run, bench = after_path.parent.name, after_path.parent.parent.name
        name = after_path.name.replace("_slow.raw", ".raw")
        matches = [earlier[key] for key in [(config_of(after_path), bench, plain_run(run), name)] if key in earlier]
        if not matches:
            continue
        periods = MODEL_PERIODS if bench == "model" else 10
        try:
            found.append((f"{config_of(after_path)} {bench}", run, name, reading_frequency(matches[0], periods), reading_frequency(after_path, periods)))
        except (MeasurementError, RawFileError) as error:
            raise ComparisonError(f"{bench} {run} {name}: {error}") from error
    return found


def plain_run(name):
    """A run folder's name without the reference's overrides (name_value pairs)."""
    for override in OVERRIDES:
        name = re.sub(rf"_{override}_[^_]+(?=_|$)", "", name)
    return name


# CPU TIME

def corner_of(run):
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner + (" samples" if "_sample_" in run else "")
    return run


def run_seconds(folder):
    """{(bench, corner): ngspice user and system seconds} from the wrapper's records."""
    table = {}
    for record in outputs(folder, "*/*/ngspice.cpu"):
        bench = f"{config_of(record)} {record.parent.parent.name}"
        corner = corner_of(record.parent.name)
        seconds = 0.0
        for line in record.read_text().splitlines():
            words = line.split()
            if len(words) == 2:
                seconds += float(words[0]) + float(words[1])
        table[(bench, corner)] = table.get((bench, corner), 0.0) + seconds
    return table


# REPORT

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(reference, candidate, commands, out):
    rows = row_table(read_values(reference), read_values(candidate), limits())
    lines = [f"Commit {commit()}. Reference {reference}, candidate {candidate}.", ""]
    lines += ["| Row | Worst before | Worst after | Margin | Tenth | Worst moved | Largest move at one run | Runs |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "missing" in row:
            lines.append(f"| {row['row']} | not run in the {row['missing']} | | | | | | |")
            continue
        name = row["row"] + (" (stretch)" if row["stretch"] else "")
        lines.append(f"| {name} | {row['before']:.5g} ({row['before_where']}) | {row['after']:.5g} ({row['after_where']}) "
                     f"| {row['margin']:.4g} | {row['allowed']:.3g} | {row['worst_move']:.3g} | {row['largest_move']:.3g} "
                     f"| {row['runs']} |")

    lines += ["", "| Row | Where | Worst before | Worst after | Largest move | Runs |", "|---|---|---|---|---|---|"]
    values = read_values(reference), read_values(candidate)
    for name, group, before, after, largest, count in corner_table(*values, limits()):
        lines.append(f"| {name} | {group} | {before:.5g} | {after:.5g} | {largest:.3g} | {count} |")

    found = readings(reference, candidate)
    if found:
        lines += ["", "| Bench | Readings at the same code | Largest change | At |", "|---|---|---|---|"]
        for bench in sorted({item[0] for item in found}):
            changes = [(abs(after / before - 1) * 100, run, name) for name_bench, run, name, before, after in found
                       if name_bench == bench]
            largest = max(changes)
            lines.append(f"| {bench} | {len(changes)} | {largest[0]:.3g}% | {largest[1]} {largest[2]} |")

    before, after = run_seconds(reference), run_seconds(candidate)
    if before or after:
        lines += ["", "| Bench | Corner | ngspice CPU s before | after |", "|---|---|---|---|"]
        for key in sorted(set(before) | set(after)):
            lines.append(f"| {key[0]} | {key[1]} | {before.get(key, 0):.0f} | {after.get(key, 0):.0f} |")
    if commands:
        lines += ["", "| Command | CPU s |", "|---|---|"]
        lines += [f"| `{command}` | {'not timed' if seconds is None else f'{seconds:.0f}'} |" for command, seconds in commands]
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gosmet.comparison")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/comparison")
    parser.add_argument("--benches", help="benches to run, with commas between them (default: every row's)")
    parser.add_argument("--reference", help="an earlier output folder to take as the reference, which is then not run")
    parser.add_argument("--candidate", help="an earlier output folder to take as the candidate, which is then not run")
    options = parser.parse_args(argv)
    out = (ROOT / options.out).resolve()
    chosen = set(options.benches.split(",")) if options.benches else None
    commands = []
    try:
        wrapper = timing_wrapper(out / "bin")
        folders = {}
        for setting, given in (("reference", options.reference), ("candidate", options.candidate)):
            if given:
                folders[setting] = Path(given).resolve()
                continue
            folders[setting] = out / setting
            folders[setting].mkdir(parents=True, exist_ok=True)
            for config, benches in BENCHES.items():
                for bench in benches:
                    if chosen is None or bench in chosen:
                        commands.append(run_bench(config, bench, setting, out, options.jobs, wrapper))
        print(report(folders["reference"], folders["candidate"], commands, out), end="")
    except (ComparisonError, OSError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
