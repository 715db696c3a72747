# ----------------------------------------------------------------------------
# test_model.py  amplifier model, its parameter fits and its figures
# ----------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

from model import amplifier
from model import parameters as parameter_file

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOOP_FREQUENCY = np.logspace(4, 9, 101)
SLOPE_FREQUENCY = np.logspace(5, 8, 31)


def typed_parameters(loop_gain, drive_cubic, copy_static, copy_quadrature_per_mhz=0.0):
    """Model parameters with one slope term (x^2, a cubic) on each mechanism."""
    drive = np.zeros((len(SLOPE_FREQUENCY), 2), dtype=complex)
    drive[:, 1] = drive_cubic
    copy = np.zeros((len(SLOPE_FREQUENCY), 2), dtype=complex)
    copy[:, 1] = copy_static + 1j * copy_quadrature_per_mhz * SLOPE_FREQUENCY / 1e6
    return {
        "gain": 4.0,
        "pole_frequency": 75e6,
        "pole_q": 0.53,
        "loop_frequency": LOOP_FREQUENCY,
        "loop_gain": loop_gain,
        "slope_frequency": SLOPE_FREQUENCY,
        "drive_slope": drive,
        "copy_slope": copy,
        "noise_density": 10e-9,
    }


# ----------------------------------------------------------------------------
# First circuit
# ----------------------------------------------------------------------------

# Figures of the first circuit at tt and 0.85 V (design review finding 11)
OUTPUT_2MHZ = -53.8
NODE_2MHZ = -51.6
OUTPUT_200KHZ = -65.5
NODE_200KHZ = -71.0

# How the parameters were chosen. The loop has T0 = 2000 with poles at 28 kHz
# and 60 MHz, which gives T = 28 at 2 MHz and 9.3 at 6 MHz. The drive cubic
# (-20.2) puts the X node at -71.0 dBc at 200 kHz through T at 600 kHz. The
# Z copy has a static part and a quadrature part that grows with frequency,
# as the AC runs at offsets show on the circuit; the two were solved so that
# the output is -65.5 dBc at 200 kHz and -53.8 dBc at 2 MHz. The X node at
# 2 MHz then follows from the loop alone.
FIRST_LOOP = 2000 / ((1 + 1j * LOOP_FREQUENCY / 28e3) * (1 + 1j * LOOP_FREQUENCY / 60e6))
FIRST_CIRCUIT = typed_parameters(FIRST_LOOP, -20.2, 0.37, -0.62)


def first_circuit_figures(**options):
    output_2mhz, node_2mhz = amplifier.thd(FIRST_CIRCUIT, 2e6, **options)
    output_200khz, node_200khz = amplifier.thd(FIRST_CIRCUIT, 2e5, **options)
    return output_2mhz, node_2mhz, output_200khz, node_200khz


def holds_first_circuit_pattern(figures):
    output_2mhz, node_2mhz, output_200khz, node_200khz = figures
    targets = (OUTPUT_2MHZ, NODE_2MHZ, OUTPUT_200KHZ, NODE_200KHZ)
    close = all(abs(value - target) <= 1.5 for value, target in zip(figures, targets))
    return output_2mhz < node_2mhz and output_200khz > node_200khz and close


def test_loop_of_the_first_circuit():
    assert abs(amplifier.loop_gain(FIRST_CIRCUIT, 2e6)) == pytest.approx(28, rel=0.02)
    assert abs(amplifier.loop_gain(FIRST_CIRCUIT, 6e6)) == pytest.approx(9.3, rel=0.02)


def test_phasor_model_holds_the_first_circuit_pattern():
    figures = first_circuit_figures()
    assert holds_first_circuit_pattern(figures), figures


def test_magnitude_sum_misses_the_pattern():
    figures = first_circuit_figures(combine="magnitude")
    assert not holds_first_circuit_pattern(figures), figures
    assert figures[0] > figures[1]


def test_loop_gain_at_the_fundamental_misses_the_pattern():
    figures = first_circuit_figures(loop_at=2e6)
    assert not holds_first_circuit_pattern(figures), figures
    # T(2 MHz) / T(6 MHz) is 9.5 dB for this loop (design review finding 28)
    assert NODE_2MHZ - figures[1] == pytest.approx(9.5, abs=1.0)


# ----------------------------------------------------------------------------
# Figures against closed forms
# ----------------------------------------------------------------------------

FLAT_LOOP = np.full(len(LOOP_FREQUENCY), 1e9, dtype=complex)


def test_static_cubic_copy_gives_its_harmonic():
    # slope 1 + k x^2 integrates to x + k x^3 / 3, whose HD3 is k A^2 / 12
    parameters = typed_parameters(FLAT_LOOP, 0.0, -2.0)
    amplitude = 0.5 / abs(amplifier.output_response(parameters, 2e6))
    output, node = amplifier.thd(parameters, 2e6)
    assert output == pytest.approx(20 * np.log10(2.0 * amplitude ** 2 / 12), abs=0.1)
    assert node < -200


def test_static_cubic_copy_gives_its_intermodulation():
    # two tones of A/2: each product is 3/4 (k/3) (A/2)^3, relative k (A/2)^2 / 4
    parameters = typed_parameters(FLAT_LOOP, 0.0, -2.0)
    amplitude = 0.25 / abs(amplifier.output_response(parameters, 2e6))
    assert amplifier.im3(parameters) == pytest.approx(
        20 * np.log10(2.0 * amplitude ** 2 / 4), abs=0.1)


def test_follower_error_is_divided_by_the_loop_at_the_harmonic():
    loop = 100 * 1e6 / (1j * LOOP_FREQUENCY)
    parameters = typed_parameters(loop, -3.0, 0.0)
    amplitude = 0.5 / abs(amplifier.output_response(parameters, 2e6))
    _, node = amplifier.thd(parameters, 2e6)
    expected = 3.0 * amplitude ** 2 / 12 / abs(amplifier.loop_gain(parameters, 6e6))
    assert node == pytest.approx(20 * np.log10(expected), abs=0.1)


def test_dynamic_range_matches_the_noise_bandwidth():
    parameters = typed_parameters(FLAT_LOOP, 0.0, 0.0)
    found = amplifier.dynamic_range(parameters)
    # two-pole noise up to half the sample rate, by numerical integration
    frequency = np.linspace(0, amplifier.sample_rate() / 2, 200001)
    response = np.abs(amplifier.output_response(parameters, frequency)) ** 2
    noise = parameters["noise_density"] ** 2 * np.trapezoid(response, frequency)
    assert found == pytest.approx(10 * np.log10(0.5 ** 2 / 2 / noise), abs=0.2)


def test_dynamic_range_repeats_with_its_seed():
    parameters = typed_parameters(FLAT_LOOP, 0.0, 0.0)
    assert amplifier.dynamic_range(parameters) == amplifier.dynamic_range(parameters)


def test_tone_off_the_bin_fails():
    parameters = typed_parameters(FLAT_LOOP, 0.0, 0.0)
    with pytest.raises(amplifier.ModelError, match="bin"):
        amplifier.tones(parameters, [2.0005e6])


def test_loop_gain_interpolation_keeps_table_points_and_phase():
    parameters = typed_parameters(FIRST_LOOP, 0.0, 0.0)
    assert amplifier.loop_gain(parameters, LOOP_FREQUENCY[40]) == pytest.approx(FIRST_LOOP[40])
    # past -180 deg the phase must not wrap back
    far = amplifier.loop_gain(parameters, 5e8)
    expected = 2000 / ((1 + 1j * 5e8 / 28e3) * (1 + 1j * 5e8 / 60e6))
    assert abs(far) == pytest.approx(abs(expected), rel=0.02)


# ----------------------------------------------------------------------------
# Parameter fits
# ----------------------------------------------------------------------------

def test_pole_fit_recovers_a_second_order_response():
    frequency = np.logspace(4, 9, 201)
    response = parameter_file.second_order_response(frequency, 4.07, 75e6, 0.53)
    gain, pole_frequency, pole_q = parameter_file.response_poles(frequency, response)
    assert gain == pytest.approx(4.07, rel=1e-6)
    assert pole_frequency == pytest.approx(75e6, rel=1e-6)
    assert pole_q == pytest.approx(0.53, rel=1e-6)


def test_unstable_response_fails_the_pole_fit():
    frequency = np.logspace(4, 9, 201)
    response = 4 / (1 - 1j * frequency / 50e6)
    with pytest.raises(parameter_file.ParameterError, match="stable"):
        parameter_file.response_poles(frequency, response)


def test_slope_fit_recovers_relative_slopes():
    offsets = np.linspace(-0.18, 0.18, 25)
    relative = np.array([0.0, -3.0 + 0.5j, 0.0, 20.0])
    slope = 2.5 * (1 + sum(c * offsets ** (k + 1) for k, c in enumerate(relative)))
    found = parameter_file.slope_coefficients(offsets, slope[:, None] * np.ones((1, 3)))
    assert found.shape == (3, parameter_file.SLOPE_ORDER)
    assert found[1, :4] == pytest.approx(relative, abs=1e-6)
    assert np.abs(found[1, 4:]) == pytest.approx(0, abs=1e-4)


def test_static_slopes_match_the_polynomial():
    polynomial = [0.0, -0.5, 0.0, 0.9, 0.0, 0.2]
    slopes = parameter_file.static_slopes(polynomial)
    assert slopes[:4] == pytest.approx([0.0, 3 * 0.9 / -0.5, 0.0, 5 * 0.2 / -0.5])


def test_nodeset_from_wrnodev(tmp_path):
    nodes = tmp_path / "nodes.txt"
    nodes.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n"
                     ".ic v(xdut.xcore.xc1_a2) = 1.0131\n")
    parameter_file.write_nodeset(nodes, tmp_path / "nodeset.sp")
    assert (tmp_path / "nodeset.sp").read_text().splitlines() == [
        ".nodeset v(vdd) = 1.8", ".nodeset v(xdut.xcore.xc1_a2) = 1.0131"]


def test_wrdata_with_missing_columns_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1e4 1.0\n 2e4 0.9\n")
    with pytest.raises(parameter_file.ParameterError, match="columns"):
        parameter_file.read_wrdata(path, [True])


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameters_survive_a_file(tmp_path):
    path = tmp_path / "parameters.json"
    parameter_file.save(FIRST_CIRCUIT, path, "by test_model.py")
    loaded = parameter_file.load(path)
    assert json.loads(path.read_text())["generated"] == "by test_model.py"
    assert loaded["loop_gain"] == pytest.approx(FIRST_LOOP)
    assert loaded["copy_slope"] == pytest.approx(FIRST_CIRCUIT["copy_slope"])


def test_garbled_parameter_file_fails():
    with pytest.raises(parameter_file.ParameterError, match="garbled_parameters.json"):
        parameter_file.load(CASES / "garbled_parameters.json")


def test_missing_parameter_file_fails():
    with pytest.raises(parameter_file.ParameterError, match="not found"):
        parameter_file.load(CASES / "no_such_parameters.json")


def test_committed_typical_parameters_give_finite_figures(capsys):
    assert amplifier.main([str(amplifier.DEFAULT_PARAMETERS)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"thd_model_dbc", "thd_x_model_dbc", "im3_dbc", "dynamic_range_db"}
    assert all(np.isfinite(float(value)) for value in printed.values())
