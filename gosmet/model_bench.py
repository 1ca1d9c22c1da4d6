"""The model's benches: its agreement with the transistors at 0.3 V, and the production trim on it.

python3 -m gosmet.model_bench         model at the corner, against the whole macro at 0.3 V
python3 -m gosmet.model_bench trim    production trim on the model of one mismatch sample
"""

import os
import sys

import numpy as np

from . import blocks, model, noise
from .measure import MeasurementError
from .rawfile import RawFileError
from .spice import SimulationError, environment, reading
from .trim import FULL_SCALE_VIN, NOMINAL_CODE, TARGET_HZ, TrimError, load_constants, trim

AGREEMENT_VIN = 0.3
JITTER_VIN = 0.05
GATE = 2e-3                             # the tester's counting gate, s
CORNER_CURRENTS = (83e-9, 250e-9, 500e-9)
SAMPLE_CURRENTS = (500e-9,)             # the trim reads only 0.5 and 0.6 V
FAILURES = (SimulationError, MeasurementError, RawFileError, TrimError, model.ModelError, blocks.BlockError,
            noise.NoiseError)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def characterize(currents):
    """Block runs at this corner and sample, and the parameters that they give."""
    folder, header, netlist = environment()
    vdd, vh, vl = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VH", "SIGNOFF_VL"))

    output = blocks.run(folder, "vtoi", blocks.vtoi_deck(header, netlist, vdd))
    sweep = blocks.parse_vtoi(output)
    products = [f"ramp{word}.raw" for word in blocks.BIT_WORDS] + [f"current{index}.raw" for index in range(len(currents))]
    blocks.run(folder, "core", blocks.core_deck(header, netlist, blocks.BIT_WORDS, currents), products)
    core = blocks.read_core(folder, blocks.BIT_WORDS, currents, vl, vh, vdd)

    source = f"{os.environ.get('SIGNOFF_CORNER', '?')} seed {os.environ.get('SIGNOFF_SEED', '?')}"
    parameters = model.from_runs(sweep, core, vh, vl, source)
    path = folder / "parameters.json"
    model.save(parameters, path)
    # the model works from the file, so that what it prints is what it read
    parameters = model.load(path)
    # a loop that stops regulating at one end of the range shows as a bend off the fitted line
    line = (sweep.vin + parameters.offset) / parameters.resistance
    emit("vtoi_residual_mv", float(np.max(np.abs(sweep.current - line))) * parameters.resistance * 1e3)
    return parameters, core, vdd


def print_parameters(parameters, core, slopes):
    emit("r_kohm", parameters.resistance / 1e3)
    emit("offset_mv", parameters.offset * 1e3)
    for current, charge, discharge in zip(parameters.currents, parameters.charge_ratio, parameters.discharge_ratio):
        emit(f"charge_ratio_{current * 1e9:.0f}na", charge)
        emit(f"discharge_ratio_{current * 1e9:.0f}na", discharge)
    emit("c0_rise_pf", parameters.base_rise * 1e12)
    emit("c0_fall_pf", parameters.base_fall * 1e12)
    rise, fall = parameters.capacitance(NOMINAL_CODE)
    emit("c64_rise_pf", rise * 1e12)
    emit("c64_fall_pf", fall * 1e12)
    for bit, weight in enumerate(parameters.bit_weights):
        emit(f"bit{bit}_ff", weight * 1e15)
    emit("rc_kohm", parameters.series_resistance / 1e3)
    emit("cp_ff", parameters.node_capacitance * 1e15)
    for side, law in (("high", parameters.delay_high), ("low", parameters.delay_low)):
        emit(f"delay_{side}_constant_ns", law[0] * 1e9)
        emit(f"trip_offset_{side}_mv", law[1] * model.SLOPE_REFERENCE * 1e3)
        emit(f"delay_{side}_log_ns", law[2] * 1e9)
        for name, slope in slopes:
            emit(f"td{side[0]}_{name}_ns", model.delay(law, slope) * 1e9)
    residuals = model.fit_residuals(parameters, core)
    emit("fit_residual_max_pct", max(residuals.values(), key=abs))


def agreement():
    parameters, core, vdd = characterize(CORNER_CURRENTS)
    print_parameters(parameters, core, (("fs", 0.5e6), ("mid", 0.25e6), ("low", 0.042e6)))

    # the whole macro on transistors, with the extracted core
    measured = reading(NOMINAL_CODE, AGREEMENT_VIN, vdd, periods=6)
    predicted = model.frequency(parameters, AGREEMENT_VIN, NOMINAL_CODE)
    emit("f_transistors_khz", measured / 1e3)
    emit("f_model_khz", predicted / 1e3)
    emit("f_model_fs_khz", model.frequency(parameters, FULL_SCALE_VIN, NOMINAL_CODE) / 1e3)
    emit("f_model_low_khz", model.frequency(parameters, JITTER_VIN, NOMINAL_CODE) / 1e3)
    emit("error_pct", 100.0 * (predicted / measured - 1.0))

    # JITTER
    # An estimate from .noise at fixed operating points, with 4kT/R added for the input resistor's body,
    # which ngspice leaves silent; the comparator part runs on its schematic.
    ramp = noise.ramp_noise(JITTER_VIN)
    high, low = noise.comparator_noise()
    at_low = model.ramps(parameters, JITTER_VIN, NOMINAL_CODE)
    jitter = noise.period_jitter(noise.noise_spectra(ramp, high, low), at_low.charge_current,
                                 at_low.discharge_current, at_low.rise_time, at_low.fall_time,
                                 at_low.rise_slope, at_low.fall_slope, GATE)
    emit("jitter_ramps_ns", float(np.sqrt((jitter.rise_common + jitter.fall_common) ** 2
                                          + jitter.rise ** 2 - jitter.rise_common ** 2
                                          + jitter.fall ** 2 - jitter.fall_common ** 2)) * 1e9)
    emit("jitter_thresholds_ns", jitter.thresholds * 1e9)
    emit("comparator_noise_high_uv", jitter.comparator_high * 1e6)
    emit("comparator_noise_low_uv", jitter.comparator_low * 1e6)
    emit("resistor_noise_added", int(ramp.resistor_added))
    emit("period_sigma_ns", jitter.sigma * 1e9)
    emit("jitter_pct", 100.0 * jitter.fraction)


def population():
    parameters, core, _ = characterize(SAMPLE_CURRENTS)
    # the sample's runs reach down to the slope at 0.3 V only
    print_parameters(parameters, core, (("fs", 0.5e6), ("mid", 0.25e6)))
    constants = load_constants()
    phases = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED", "0")))

    def read(code, vin):
        return model.counted(model.frequency(parameters, vin, code), GATE, phases.random())

    result = trim(read, constants)
    before = model.frequency(parameters, FULL_SCALE_VIN, NOMINAL_CODE)
    after = model.frequency(parameters, FULL_SCALE_VIN, result.code)
    for index, (code, vin, value) in enumerate(result.readings):
        emit(f"reading{index}_khz", value / 1e3)
        emit(f"reading{index}_code", code)
    emit("code", result.code)
    emit("error_code64_pct", 100.0 * (before / TARGET_HZ - 1.0))
    emit("counted_error_pct", result.error_pct)
    emit("error_pct", 100.0 * (after / TARGET_HZ - 1.0))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["trim"]):
        print("usage: python3 -m gosmet.model_bench [trim]", file=sys.stderr)
        return 2
    try:
        population() if argv else agreement()
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
