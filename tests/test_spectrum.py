# ----------------------------------------------------------------------------
# test_spectrum.py  THD measurement against known records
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
