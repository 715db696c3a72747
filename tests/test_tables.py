# ----------------------------------------------------------------------------
# test_tables.py  device table reading and gm/ID look-up
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from model import tables

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_named_columns():
    data = tables.read_wrdata(CASES / "wrdata_sweep.txt")
    assert list(data) == ["v-sweep", "@m.xn1[id]", "@m.xn1[gm]"]
    assert data["@m.xn1[gm]"][2] == pytest.approx(1.5e-4)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" v-sweep  a  b\n 0.0  1.0\n")
    with pytest.raises(SystemExit, match="garbled"):
        tables.read_wrdata(path)


def test_gm_id_lookup_takes_the_strongest_inversion_point():
    # gm/ID falls from 20 to 8 as the gate voltage rises
    table = {"id": np.array([1e-6, 2e-6, 4e-6, 8e-6]),
             "gm": np.array([20e-6, 30e-6, 48e-6, 64e-6])}
    assert tables.at_gm_id(table, 12) == 2
    assert tables.at_gm_id(table, 8) == 3
    assert tables.at_gm_id(table, 25) is None


def test_gm_id_lookup_stops_at_leakage():
    # gm/ID peaks at 10 in inversion and climbs again only in leakage
    table = {"id": np.array([1e-12, 1e-10, 1e-6, 5e-6]),
             "gm": np.array([3e-11, 2e-9, 10e-6, 40e-6])}
    assert tables.at_gm_id(table, 18) is None
    assert tables.at_gm_id(table, 9) == 2
