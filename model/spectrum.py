# ----------------------------------------------------------------------------
# spectrum.py  harmonic distortion of a sampled record
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np


class SpectrumError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Record input
# ----------------------------------------------------------------------------

def read_record(path):
    """Time and value columns of an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpectrumError(f"record not found: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SpectrumError(f"{path}:{number}: expected two columns, got {len(words)}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise SpectrumError(f"{path}: record holds {len(rows)} samples")
    record = np.array(rows)
    return record[:, 0], record[:, 1]


def check_record(time, value, fundamental, cycles):
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("record holds a value that is not finite")
    step = np.diff(time)
    if np.any(step <= 0):
        raise SpectrumError("record time does not increase")
    if np.ptp(step) > 1e-6 * np.mean(step):
        raise SpectrumError("record is not uniformly sampled")
    span = time[-1] - time[0] + np.mean(step)
    needed = cycles / fundamental
    if span < needed * (1 - 1e-6):
        raise SpectrumError(f"record spans {span:.4g} s, {needed:.4g} s needed for "
                            f"{cycles} cycles")
    samples_per_cycle = 1 / (fundamental * np.mean(step))
    if samples_per_cycle < 8:
        raise SpectrumError(f"{samples_per_cycle:.1f} samples a cycle is too few")


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonics(time, value, fundamental, count=9, cycles=None):
    """Amplitudes of the fundamental and its harmonics 2..count.

    The last whole `cycles` periods of the record are used, so that each
    harmonic falls exactly on a DFT bin and no window is needed.
    """
    step = np.mean(np.diff(time))
    per_cycle = 1 / (fundamental * step)
    if cycles is None:
        cycles = int(np.floor((len(time) * (1 + 1e-9)) / per_cycle))
    if cycles < 1:
        raise SpectrumError("record is shorter than one cycle")
    check_record(time, value, fundamental, cycles)
    length = int(round(cycles * per_cycle))
    if abs(length - cycles * per_cycle) > 1e-3 * per_cycle:
        raise SpectrumError("the sample step does not divide the period; "
                            "resample on a step of period / N")
    if count * cycles >= length / 2:
        raise SpectrumError(f"harmonic {count} lies above the Nyquist frequency")
    window = value[-length:]
    spectrum = np.fft.rfft(window - np.mean(window)) * 2 / length
    return np.abs(spectrum[[cycles * k for k in range(1, count + 1)]])


def thd_db(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or amplitudes[0] <= 0:
        raise SpectrumError("no fundamental")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def harmonic_db(amplitudes, order):
    return 20 * np.log10(amplitudes[order - 1] / amplitudes[0])


# ----------------------------------------------------------------------------
# Two-tone intermodulation
# ----------------------------------------------------------------------------

def intermodulation(time, value, first, second, duration=None):
    """Amplitudes of two tones and of their third-order products.

    Returns a dict with the tones under "first" and "second", in the order
    given, and the products under "lower" (2 f_low - f_high) and "upper"
    (2 f_high - f_low). The last `duration` seconds of the record are read,
    the whole record by default, and every tone and product must fall on a
    DFT bin of that window.
    """
    if first <= 0 or second <= 0 or first == second:
        raise SpectrumError("two distinct positive tone frequencies are needed")
    low, high = sorted((first, second))
    lower_product = 2 * low - high
    upper_product = 2 * high - low
    if lower_product <= 0:
        raise SpectrumError(f"the lower product 2 x {low:g} - {high:g} Hz is not above DC")

    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise SpectrumError("time and value must be records of the same length")
    step = np.mean(np.diff(time))
    if duration is None:
        duration = len(time) * step
    length = int(round(duration / step))
    if length > len(time) or length < 2:
        raise SpectrumError(f"record spans {len(time) * step:.4g} s, "
                            f"{duration:.4g} s needed")
    check_record(time, value, low, low * duration)

    bins = {}
    for name, frequency in (("first", first), ("second", second),
                            ("lower", lower_product), ("upper", upper_product)):
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-3:
            raise SpectrumError(f"{frequency:g} Hz is not a whole number of cycles in "
                                f"{duration:.4g} s; the record must hold whole "
                                "cycles of both tones")
        bins[name] = int(round(cycles))
    if bins["upper"] >= length / 2:
        raise SpectrumError(f"the upper product at {upper_product:g} Hz lies above "
                            "the Nyquist frequency")

    window = value[-length:]
    amplitude = np.abs(np.fft.rfft(window - np.mean(window))) * 2 / length
    return {name: amplitude[index] for name, index in bins.items()}


def im3_db(amplitudes):
    """Larger third-order product relative to the larger tone, in dBc."""
    carrier = max(amplitudes["first"], amplitudes["second"])
    if carrier <= 0:
        raise SpectrumError("no tone")
    return 20 * np.log10(max(amplitudes["lower"], amplitudes["upper"]) / carrier)


# ----------------------------------------------------------------------------
# Bench post
# ----------------------------------------------------------------------------

# records that the thd bench writes, and the prefix of each one's figures
BENCH_RECORDS = (("thd.txt", "thd"), ("thd_x.txt", "x_thd"))


def run_tone(default):
    """Tone of the run, from its ftone parameter when signoff sets one."""
    text = os.environ.get("SIGNOFF_FTONE")
    if text is None:
        return default
    try:
        tone = float(text)
    except ValueError:
        raise SpectrumError(f"SIGNOFF_FTONE is not a number: {text!r}") from None
    if not np.isfinite(tone) or tone <= 0:
        raise SpectrumError(f"SIGNOFF_FTONE is not a frequency: {text!r}")
    return tone


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?",
                        help="wrdata file (default: thd.txt and thd_x.txt in $SIGNOFF_DIR)")
    parser.add_argument("--fundamental", type=float, default=2e6,
                        help="tone in Hz, unless the run sets ftone (SIGNOFF_FTONE)")
    parser.add_argument("--count", type=int, default=9)
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--prefix", default="thd", help="figure prefix of a named record")
    args = parser.parse_args(argv)
    if args.record is not None:
        records = [(args.record, args.prefix)]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no record given and SIGNOFF_DIR is not set")
        records = [(os.path.join(folder, name), prefix) for name, prefix in BENCH_RECORDS]

    # every record is read before any figure is printed
    results = []
    try:
        fundamental = run_tone(args.fundamental)
        for path, prefix in records:
            time, value = read_record(path)
            results.append((prefix, harmonics(time, value, fundamental, args.count, args.cycles)))
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for prefix, amplitudes in results:
        print(f"{prefix}_dbc = {thd_db(amplitudes):.3f}")
        print(f"{prefix}_hd2_dbc = {harmonic_db(amplitudes, 2):.3f}")
        print(f"{prefix}_hd3_dbc = {harmonic_db(amplitudes, 3):.3f}")
        print(f"{prefix}_fundamental_v = {amplitudes[0]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
