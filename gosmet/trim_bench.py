"""Production trim of one part on transistors: trimmed once at 1.8 V, then read at the row's supply."""

import os
import sys

from .measure import MeasurementError
from .rawfile import RawFileError
from .spice import SimulationError, reading
from .trim import TARGET_HZ, TrimError, load_constants, trim

TRIM_SUPPLY = 1.8


def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    constants = load_constants()
    try:
        result = trim(lambda code, vin: reading(code, vin, TRIM_SUPPLY), constants)
        frequency = result.frequency
        if abs(supply - TRIM_SUPPLY) > 1e-6:
            frequency = reading(result.code, 0.6, supply)
    except (SimulationError, MeasurementError, RawFileError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    for index, (code, vin, value) in enumerate(result.readings):
        print(f"reading{index}_khz = {value / 1e3:.6g}")
        print(f"reading{index}_code = {code}")
    print(f"trim_error_at_1v8_pct = {result.error_pct:.4g}")
    print(f"code = {result.code}")
    print(f"f_khz = {frequency / 1e3:.6g}")
    print(f"error_pct = {(frequency / TARGET_HZ - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
