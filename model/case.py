# ------------------------------------------------------------------------------
# case.py  tone frequency of one make model case
# ------------------------------------------------------------------------------

import sys

from measure import schedule
from measure.waveform import MeasureError
from model import spectra

RECORD = 4096
SAMPLE_RATE = 1.0 / schedule.PERIOD


def case_cycles(text):
    """Odd prime cycle count of the record nearest the tone FIN, given in Hz."""
    try:
        frequency = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"FIN={text} is not a frequency in Hz") from None
    nyquist = SAMPLE_RATE / 2
    # NaN fails the comparison too
    if not 0.0 < frequency < nyquist:
        raise MeasureError(f"FIN={text} lies outside 0 < FIN < {nyquist:g} Hz")
    return spectra.nearest_prime(frequency * RECORD / SAMPLE_RATE, RECORD // 2 - 1)


def case_frequency(cycles):
    return cycles * SAMPLE_RATE / RECORD


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.case FIN", file=sys.stderr)
        return 2
    try:
        cycles = case_cycles(argv[1])
    except MeasureError as error:
        print(f"model case: {error}", file=sys.stderr)
        return 1
    print(f"FIN={argv[1]} runs {1e-6 * case_frequency(cycles):.4f} MHz, "
          f"{cycles} cycles in {RECORD} samples at {1e-6 * SAMPLE_RATE:g} MS/s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
