"""Production trim: two readings at 0.5 V, a computed code, and a verify at full scale."""

import json
from dataclasses import dataclass, field
from pathlib import Path

TARGET_HZ = 500e3
TRIM_VIN = 0.5
FULL_SCALE_VIN = 0.6
NOMINAL_CODE = 64
SECOND_CODE = NOMINAL_CODE - 32
MAX_CODE = 159
MAX_MOVES = 4  # readings after the verify, at most
CONSTANTS_FILE = Path(__file__).with_name("trim_constants.json")


class TrimError(Exception):
    pass


@dataclass
class TrimConstants:
    """Characterised once at tt and used for every part, as a tester would.

    Capacitance is counted in steps of the code, so C(n) = n + offset_codes.
    """
    offset_codes: float     # whole VCAP capacitance at code 0, in steps
    delay_ratio: float      # delay term at 0.6 V over the one at 0.5 V
    slope_ratio: float      # period per step at 0.6 V over the one at 0.5 V
    source: str = ""

    def capacitance(self, code):
        return code + self.offset_codes


def load_constants(path=CONSTANTS_FILE):
    with open(path) as handle:
        values = json.load(handle)
    return TrimConstants(values["offset_codes"], values["delay_ratio"], values["slope_ratio"],
                         values.get("source", ""))


def code_to_word(code):
    """Trim pins for n = fine + 32 TRIM6 + 64 TRIM7, as a word with TRIM0 in bit 0."""
    if not 0 <= code <= MAX_CODE or int(code) != code:
        raise TrimError(f"code {code} outside 0 to {MAX_CODE}")
    code = int(code)
    coarse = min(code // 32, 3)
    fine = code - 32 * coarse
    return fine | ((coarse & 1) << 6) | ((coarse >> 1) << 7)


def word_to_code(word):
    return (word & 63) + 32 * ((word >> 6) & 1) + 64 * ((word >> 7) & 1)


@dataclass
class TrimResult:
    code: int
    frequency: float
    error_pct: float
    readings: list = field(default_factory=list)


def trim(read, constants):
    """Trim one part. read(code, vin) returns the measured frequency in Hz.

    The reader writes each code with VINIT asserted, because a code written while the part runs dumps
    an open plate's charge onto VCAP (up to about 0.2 V for TRIM7). After each change of VIN it waits
    for the input to settle before it releases VINIT (a step from 0.5 to 0.6 V needs about 2.5 us), and
    it reads only after one settling period. The transistor reader starts every reading from an
    operating point with VINIT high, and the model reader has no transient, so both meet this.
    """
    readings = []

    def reading(code, vin):
        frequency = read(code, vin)
        if not frequency > 0:
            raise TrimError(f"no frequency at code {code} and {vin} V")
        readings.append((code, vin, frequency))
        return frequency

    # SEPARATE THE DELAY TERM
    # T(n) = a C(n) + b at 0.5 V, from the nominal code and 32 codes below
    period_nominal = 1.0 / reading(NOMINAL_CODE, TRIM_VIN)
    period_second = 1.0 / reading(SECOND_CODE, TRIM_VIN)
    slope = (period_nominal - period_second) / (constants.capacitance(NOMINAL_CODE) - constants.capacitance(SECOND_CODE))
    if not slope > 0:
        raise TrimError(f"period does not grow with the code ({period_second:.5g} s to {period_nominal:.5g} s)")
    delay_term = period_nominal - slope * constants.capacitance(NOMINAL_CODE)

    # CODE FOR 500 KHZ AT FULL SCALE
    # The series resistor's share of the slope does not scale with 1/VIN, so the ratio is characterised.
    slope_full = slope * constants.slope_ratio
    delay_full = delay_term * constants.delay_ratio
    capacitance = (1.0 / TARGET_HZ - delay_full) / slope_full
    code = round(capacitance - constants.offset_codes)
    code = min(max(code, 0), MAX_CODE)

    # VERIFY
    # A reading more than half a step off moves the code by the error over the step, at least one code,
    # until a reading lands within half a step, the error changes sign or the code reaches an end.
    # The computed code can miss by a few steps on a part far from typical, since the constants are
    # typical. The best reading is kept.
    frequency = reading(code, FULL_SCALE_VIN)
    error = frequency / TARGET_HZ - 1.0
    best = (abs(error), code, frequency, error)
    for _ in range(MAX_MOVES):
        step = slope_full * frequency
        if abs(error) <= step / 2:
            break
        direction = 1 if error > 0 else -1
        neighbour = min(max(code + direction * max(1, round(abs(error) / step)), 0), MAX_CODE)
        if neighbour == code:
            break
        code = neighbour
        frequency = reading(code, FULL_SCALE_VIN)
        last, error = error, frequency / TARGET_HZ - 1.0
        best = min(best, (abs(error), code, frequency, error))
        if (error > 0) != (last > 0):
            break
    _, code, frequency, error = best
    return TrimResult(code, frequency, 100.0 * error, readings)
