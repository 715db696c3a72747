# ----------------------------------------------------------------------------
# amplifier.py  behavioural model: distortion, intermodulation, noise
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import parameters as parameter_file
from model import spectrum

RECORD_LENGTH = 2 ** 19
BIN_SPACING = 1e3
FULL_SCALE_OUTPUT = 0.5
TONE = 2e6
TWO_TONES = (1.9e6, 2.1e6)
HARMONIC_COUNT = 9
NOISE_SEED = 1
DEFAULT_PARAMETERS = pathlib.Path(__file__).resolve().parent / "parameters_tt.json"


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def sample_rate(length=RECORD_LENGTH):
    return length * BIN_SPACING


def sample_times(length=RECORD_LENGTH):
    return np.arange(length) / sample_rate(length)


def bin_frequencies(length=RECORD_LENGTH):
    return np.fft.rfftfreq(length, 1 / sample_rate(length))


def check_on_bin(frequency):
    cycles = frequency / BIN_SPACING
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-9 * max(cycles, 1):
        raise ModelError(f"{frequency:g} Hz is not a multiple of the {BIN_SPACING:g} Hz bin")


# ----------------------------------------------------------------------------
# Linear parts
# ----------------------------------------------------------------------------

def interpolate_complex(frequency, table_frequency, table):
    """Magnitude and unwrapped phase interpolated over log frequency, held at the ends."""
    position = np.log(np.clip(frequency, table_frequency[0], table_frequency[-1]))
    grid = np.log(table_frequency)
    magnitude = np.interp(position, grid, np.log(np.abs(table)))
    phase = np.interp(position, grid, np.unwrap(np.angle(table)))
    return np.exp(magnitude + 1j * phase)


def loop_gain(parameters, frequency):
    return interpolate_complex(np.asarray(frequency, dtype=float),
                               parameters["loop_frequency"], parameters["loop_gain"])


def output_response(parameters, frequency):
    return parameter_file.second_order_response(
        frequency, parameters["gain"], parameters["pole_frequency"], parameters["pole_q"])


def noise_bandwidth(parameters):
    return np.pi / 2 * parameters["pole_frequency"] * parameters["pole_q"]


# ----------------------------------------------------------------------------
# Nonlinear parts
# ----------------------------------------------------------------------------

def slope_terms(parameters, name, frequency):
    """Slope coefficients of each order at each frequency, from the table of name."""
    table_frequency = parameters["slope_frequency"]
    table = parameters[name]
    position = np.log(np.clip(frequency, table_frequency[0], table_frequency[-1]))
    grid = np.log(table_frequency)
    return np.array([np.interp(position, grid, column.real)
                     + 1j * np.interp(position, grid, column.imag) for column in table.T])


def power_spectra(record, orders):
    """Spectra of x^(k+1) / (k+1), the integrals of the slope terms x^k."""
    return np.array([np.fft.rfft(record ** (order + 1) / (order + 1))
                     for order in range(1, orders + 1)])


def drive_error(parameters, powers, frequency, loop_at=None):
    """X follower error: the nonlinear drive over the loop gain at each frequency."""
    terms = slope_terms(parameters, "drive_slope", frequency)
    nonlinear_drive = np.sum(terms * powers, axis=0)
    loop_frequency = frequency if loop_at is None else np.full_like(frequency, loop_at)
    return -nonlinear_drive / loop_gain(parameters, np.maximum(loop_frequency, BIN_SPACING))


def copy_error(parameters, powers, frequency):
    terms = slope_terms(parameters, "copy_slope", frequency)
    return np.sum(terms * powers, axis=0)


def amplify(parameters, record, combine="phasor", loop_at=None):
    """X node and output records for an input record of RECORD_LENGTH samples.

    combine="magnitude" adds the two distortion mechanisms bin by bin in
    magnitude, and loop_at divides the drive by the loop gain at that one
    frequency. Both exist to show what the phasor sum at each harmonic's own
    loop gain adds.
    """
    record = np.asarray(record, dtype=float)
    frequency = bin_frequencies(len(record))
    signal = np.fft.rfft(record)
    powers = power_spectra(record, parameters["drive_slope"].shape[1])
    follower = drive_error(parameters, powers, frequency, loop_at)
    copy = copy_error(parameters, powers, frequency)

    if combine == "phasor":
        distortion = follower + copy
    elif combine == "magnitude":
        distortion = (np.abs(follower) + np.abs(copy)) * np.exp(1j * np.angle(follower))
    else:
        raise ModelError(f"unknown combination {combine!r}")

    node = np.fft.irfft(signal + follower, len(record))
    output = np.fft.irfft(output_response(parameters, frequency) * (signal + distortion),
                          len(record))
    return node, output


# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------

def tones(parameters, frequencies, output_peak=FULL_SCALE_OUTPUT, length=RECORD_LENGTH):
    """Input record of equal tones that together peak at output_peak at the output."""
    time = sample_times(length)
    record = np.zeros(length)
    for frequency in frequencies:
        check_on_bin(frequency)
        gain = abs(output_response(parameters, frequency))
        record += output_peak / len(frequencies) / gain * np.sin(2 * np.pi * frequency * time)
    return record


def input_noise(parameters, length=RECORD_LENGTH, seed=NOISE_SEED):
    """White input-referred noise at the .noise density, DC to half the sample rate."""
    generator = np.random.default_rng(seed)
    deviation = parameters["noise_density"] * np.sqrt(sample_rate(length) / 2)
    return generator.normal(0.0, deviation, length)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def thd(parameters, frequency=TONE, combine="phasor", loop_at=None):
    """THD of the output and of the X node in dBc for a full-scale tone."""
    node, output = amplify(parameters, tones(parameters, [frequency]), combine, loop_at)
    time = sample_times(len(output))
    return tuple(spectrum.thd_db(spectrum.harmonics(time, record, frequency, HARMONIC_COUNT))
                 for record in (output, node))


def im3(parameters, frequencies=TWO_TONES):
    _, output = amplify(parameters, tones(parameters, frequencies))
    amplitudes = spectrum.intermodulation(sample_times(len(output)), output, *frequencies)
    return spectrum.im3_db(amplitudes)


def dynamic_range(parameters, frequency=TONE, seed=NOISE_SEED):
    """Full-scale tone power over the output noise from DC to half the sample rate.

    The distortion harmonics of the tone are not counted as noise.
    """
    record = tones(parameters, [frequency]) + input_noise(parameters, seed=seed)
    _, output = amplify(parameters, record)
    amplitude = 2 * np.abs(np.fft.rfft(output)) / len(output)
    power = amplitude ** 2 / 2
    tone_bin = int(round(frequency / BIN_SPACING))
    harmonic_bins = np.arange(tone_bin, len(power), tone_bin)
    noise = np.ones(len(power), dtype=bool)
    noise[0] = False
    noise[-1] = False
    noise[harmonic_bins] = False
    return 10 * np.log10(power[tone_bin] / np.sum(power[noise]))


def figures(parameters):
    output_thd, node_thd = thd(parameters)
    return {
        "thd_model_dbc": output_thd,
        "thd_x_model_dbc": node_thd,
        "im3_dbc": im3(parameters),
        "dynamic_range_db": dynamic_range(parameters),
    }


def print_figures(values):
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in values.items():
        print(f"{name} = {value:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD, IM3 and dynamic range of the model")
    parser.add_argument("parameters", nargs="?", default=str(DEFAULT_PARAMETERS))
    args = parser.parse_args(argv)
    try:
        parameters = parameter_file.load(args.parameters)
        print_figures(figures(parameters))
    except (parameter_file.ParameterError, spectrum.SpectrumError, ModelError) as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
