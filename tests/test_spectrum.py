# ----------------------------------------------------------------------------
# test_spectrum.py  THD and IM3 measurement against known records
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from model import spectrum

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 2e6
STEP = 1 / (F0 * 200)


def record(amplitudes, cycles=10, offset=0.3, phases=None, tone=F0, per_cycle=200, extra=0):
    time = np.arange(int(cycles * per_cycle) + extra) / (tone * per_cycle)
    phases = phases or [0.4 * k for k in range(len(amplitudes))]
    value = offset + sum(a * np.sin(2 * np.pi * tone * (k + 1) * time + p)
                         for k, (a, p) in enumerate(zip(amplitudes, phases)))
    return time, value


def write_record(path, amplitudes, **options):
    time, value = record(amplitudes, **options)
    np.savetxt(path, np.column_stack([time, value]))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture(autouse=True)
def no_run_tone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FTONE", raising=False)


def thd_of(amplitudes, **options):
    time, value = record(amplitudes, **options)
    return spectrum.thd_db(spectrum.harmonics(time, value, F0))


# known answers

def test_known_harmonics():
    expected = 10 * np.log10(0.01 ** 2 + 0.003 ** 2)
    assert thd_of([0.5, 0.005, 0.0015]) == pytest.approx(expected, abs=0.1)


def test_fundamental_twice_as_large():
    small = thd_of([0.25, 0.005, 0.0015])
    large = thd_of([0.5, 0.005, 0.0015])
    assert small - large == pytest.approx(20 * np.log10(2), abs=0.1)


def test_harmonic_twice_as_large():
    assert thd_of([0.5, 0.01]) - thd_of([0.5, 0.005]) == pytest.approx(6.02, abs=0.1)


def test_harmonics_in_both_orders():
    first = spectrum.harmonics(*record([0.5, 0.01, 0.001]), F0)
    second = spectrum.harmonics(*record([0.5, 0.001, 0.01]), F0)
    assert spectrum.harmonic_db(first, 2) == pytest.approx(-33.98, abs=0.1)
    assert spectrum.harmonic_db(first, 3) == pytest.approx(-53.98, abs=0.1)
    assert spectrum.harmonic_db(second, 2) == pytest.approx(-53.98, abs=0.1)
    assert spectrum.harmonic_db(second, 3) == pytest.approx(-33.98, abs=0.1)
    assert spectrum.thd_db(first) == pytest.approx(spectrum.thd_db(second), abs=0.01)


def test_high_harmonic_counts():
    amplitudes = [0.5, 0, 0, 0, 0, 0, 0, 0, 0.005]
    assert thd_of(amplitudes) == pytest.approx(-40.0, abs=0.1)


def test_bench_sampling_with_ninth_harmonic():
    # the thd bench: 24 points to a ninth-harmonic period, 8 cycles and one more point
    amplitudes = [0.5, 0, 0.005, 0, 0, 0, 0, 0, 0.0025]
    time, value = record(amplitudes, cycles=8, per_cycle=216, extra=1)
    found = spectrum.harmonics(time, value, F0, cycles=8)
    expected = 10 * np.log10(0.01 ** 2 + 0.005 ** 2)
    assert spectrum.thd_db(found) == pytest.approx(expected, abs=0.05)
    assert spectrum.harmonic_db(found, 3) == pytest.approx(-40.0, abs=0.05)


def test_last_whole_cycles_are_used():
    time, value = record([0.5, 0.005], cycles=12)
    value[:400] += 0.2 * np.exp(-time[:400] / 2e-7)
    amplitudes = spectrum.harmonics(time, value, F0, cycles=10)
    assert spectrum.thd_db(amplitudes) == pytest.approx(-40.0, abs=0.1)


# records that must fail

def test_truncated_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="two columns"):
        spectrum.read_record(CASES / "truncated_record.txt")


def test_garbled_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="not a number"):
        spectrum.read_record(CASES / "garbled_record.txt")


def test_missing_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="not found"):
        spectrum.read_record(CASES / "no_such_record.txt")


def test_record_shorter_than_asked_fails():
    time, value = record([0.5, 0.005], cycles=4)
    with pytest.raises(spectrum.SpectrumError, match="needed"):
        spectrum.harmonics(time, value, F0, cycles=10)


def test_uneven_sampling_fails():
    time, value = record([0.5, 0.005])
    time[100] += STEP / 3
    with pytest.raises(spectrum.SpectrumError, match="uniformly"):
        spectrum.harmonics(time, value, F0)


def test_value_that_is_not_finite_fails():
    time, value = record([0.5, 0.005])
    value[50] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.harmonics(time, value, F0)


def test_post_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main([]) == 1
    assert "not found" in capsys.readouterr().err


def test_post_prints_figures(tmp_path, capsys):
    path = tmp_path / "thd.txt"
    write_record(path, [0.5, 0.005, 0.0015])
    assert spectrum.main([str(path)]) == 0
    printed = printed_figures(capsys)
    assert printed["thd_dbc"] == pytest.approx(-39.63, abs=0.1)
    assert printed["thd_hd2_dbc"] == pytest.approx(-40.0, abs=0.1)


# both bench records, told apart by unequal distortion in either order

@pytest.mark.parametrize("output_hd3, node_hd3", [(0.005, 0.0005), (0.0005, 0.005)])
def test_post_reads_output_and_x_records(tmp_path, monkeypatch, capsys, output_hd3, node_hd3):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path / "thd.txt", [0.5, 0, output_hd3])
    write_record(tmp_path / "thd_x.txt", [0.125, 0, node_hd3 / 4])
    assert spectrum.main(["--cycles", "8"]) == 0
    printed = printed_figures(capsys)
    assert printed["thd_dbc"] == pytest.approx(20 * np.log10(output_hd3 / 0.5), abs=0.05)
    assert printed["x_thd_dbc"] == pytest.approx(20 * np.log10(node_hd3 / 0.5), abs=0.05)
    assert printed["thd_fundamental_v"] == pytest.approx(0.5, rel=1e-3)
    assert printed["x_thd_fundamental_v"] == pytest.approx(0.125, rel=1e-3)


def test_post_fails_without_x_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path / "thd.txt", [0.5, 0.005])
    assert spectrum.main([]) == 1
    captured = capsys.readouterr()
    assert "thd_x.txt" in captured.err
    assert captured.out == ""


# tone of the run

def test_run_tone_overrides_the_default(tmp_path, monkeypatch, capsys):
    path = tmp_path / "thd.txt"
    write_record(path, [0.5, 0.005, 0.0015], cycles=8, tone=2e5, per_cycle=216, extra=1)
    monkeypatch.setenv("SIGNOFF_FTONE", "200000.0")
    assert spectrum.main([str(path), "--fundamental", "2e6", "--cycles", "8"]) == 0
    printed = printed_figures(capsys)
    assert printed["thd_dbc"] == pytest.approx(-39.63, abs=0.1)
    assert printed["thd_fundamental_v"] == pytest.approx(0.5, rel=1e-3)


def test_default_tone_on_a_slower_record_fails(tmp_path, capsys):
    # 8 cycles at 200 kHz read as 2 MHz: the step does not divide the period
    path = tmp_path / "thd.txt"
    write_record(path, [0.5, 0.005], cycles=8, tone=2e5, per_cycle=216, extra=1)
    assert spectrum.main([str(path), "--cycles", "8"]) == 1
    assert "divide" in capsys.readouterr().err


def test_garbled_run_tone_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "thd.txt"
    write_record(path, [0.5, 0.005])
    monkeypatch.setenv("SIGNOFF_FTONE", "2e6x")
    assert spectrum.main([str(path)]) == 1
    assert "SIGNOFF_FTONE" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Two-tone intermodulation
# ----------------------------------------------------------------------------

LOW_TONE = 1.9e6
HIGH_TONE = 2.1e6
TWO_TONE_STEP = 10e-9


def two_tone_record(low_amplitude, high_amplitude, cubic, samples=1000):
    """Two tones through y = x + cubic x^3, 10 us at 100 MHz."""
    time = np.arange(samples) * TWO_TONE_STEP
    tones = (low_amplitude * np.sin(2 * np.pi * LOW_TONE * time)
             + high_amplitude * np.sin(2 * np.pi * HIGH_TONE * time + 0.7))
    return time, 0.2 + tones + cubic * tones ** 3


def db_ratio(found, expected):
    return 20 * np.log10(found / expected)


def test_known_products_from_a_record():
    time, value = spectrum.read_record(CASES / "two_tone_record.txt")
    found = spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE)
    assert db_ratio(found["first"], 0.25) == pytest.approx(0, abs=0.1)
    assert db_ratio(found["second"], 0.25) == pytest.approx(0, abs=0.1)
    assert db_ratio(found["lower"], 1e-3) == pytest.approx(0, abs=0.1)
    assert db_ratio(found["upper"], 5e-4) == pytest.approx(0, abs=0.1)
    assert spectrum.im3_db(found) == pytest.approx(20 * np.log10(1e-3 / 0.25), abs=0.1)


def test_tones_in_either_order():
    time, value = spectrum.read_record(CASES / "two_tone_record.txt")
    forward = spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE)
    backward = spectrum.intermodulation(time, value, HIGH_TONE, LOW_TONE)
    assert backward["first"] == pytest.approx(forward["second"])
    assert backward["second"] == pytest.approx(forward["first"])
    assert backward["lower"] == pytest.approx(forward["lower"])
    assert backward["upper"] == pytest.approx(forward["upper"])


# The cubic puts 3/4 c A_low^2 A_high at 2 f_low - f_high and
# 3/4 c A_low A_high^2 at 2 f_high - f_low.
@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.3, 0.1), (0.1, 0.3)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_tones(low_amplitude, high_amplitude, reverse):
    cubic = -0.02
    time, value = two_tone_record(low_amplitude, high_amplitude, cubic)
    tones = (HIGH_TONE, LOW_TONE) if reverse else (LOW_TONE, HIGH_TONE)
    found = spectrum.intermodulation(time, value, *tones)
    lower = 0.75 * abs(cubic) * low_amplitude ** 2 * high_amplitude
    upper = 0.75 * abs(cubic) * low_amplitude * high_amplitude ** 2
    assert db_ratio(found["lower"], lower) == pytest.approx(0, abs=0.1)
    assert db_ratio(found["upper"], upper) == pytest.approx(0, abs=0.1)
    first = high_amplitude if reverse else low_amplitude
    assert db_ratio(found["first"], first) == pytest.approx(0, abs=0.1)


def test_product_twice_as_large():
    small = spectrum.im3_db(spectrum.intermodulation(
        *two_tone_record(0.25, 0.25, -0.01), LOW_TONE, HIGH_TONE))
    large = spectrum.im3_db(spectrum.intermodulation(
        *two_tone_record(0.25, 0.25, -0.02), LOW_TONE, HIGH_TONE))
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_two_tone_record_cut_short_fails():
    time, value = spectrum.read_record(CASES / "two_tone_short.txt")
    with pytest.raises(spectrum.SpectrumError, match="whole number of cycles"):
        spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE)


def test_window_longer_than_the_record_fails():
    time, value = two_tone_record(0.25, 0.25, -0.01)
    with pytest.raises(spectrum.SpectrumError, match="needed"):
        spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE, duration=20e-6)


def test_garbled_two_tone_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="not a number"):
        time, value = spectrum.read_record(CASES / "garbled_record.txt")
        spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE)


def test_two_tone_value_that_is_not_finite_fails():
    time, value = two_tone_record(0.25, 0.25, -0.01)
    value[300] = np.inf
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.intermodulation(time, value, LOW_TONE, HIGH_TONE)


def test_tones_too_far_apart_fail():
    time, value = two_tone_record(0.25, 0.25, -0.01)
    with pytest.raises(spectrum.SpectrumError, match="above DC"):
        spectrum.intermodulation(time, value, 1e6, 2.1e6)


def test_equal_tones_fail():
    time, value = two_tone_record(0.25, 0.25, -0.01)
    with pytest.raises(spectrum.SpectrumError, match="distinct"):
        spectrum.intermodulation(time, value, LOW_TONE, LOW_TONE)
