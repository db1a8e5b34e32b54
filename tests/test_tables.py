# ----------------------------------------------------------------------------
# test_tables.py   Parsing and extraction of the device tables
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().parent.parent / "tools" / "tables.py"
SPEC = importlib.util.spec_from_file_location("tables", SOURCE)
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

SLOPE = 1.5 * 0.02585


def raises(function, *arguments):
    try:
        function(*arguments)
    except tables.TableError:
        return True
    return False


def wrdata(vgs, columns):
    names = ["v-sweep", *columns]
    rows = [" ".join(f"{value:.8e}" for value in (vgs[index], *(column[index] for column in columns.values())))
            for index in range(len(vgs))]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_subthreshold_gm_over_id():
    vgs = np.arange(0.0, 0.5001, 0.01)
    current = 1e-12 * np.exp(vgs / SLOPE)
    table = tables.read_table(wrdata(vgs, {"i(vn0)": -current}), ["i(vn0)"])
    drain = tables.drain_current(table["i(vn0)"], "nfet")
    _, ratio = tables.gm_over_id(table["v-sweep"], drain)
    assert abs(np.median(ratio) - 1 / SLOPE) < 0.02 / SLOPE


def test_pfet_current_sign():
    vgs = np.arange(0.0, 1.0001, 0.05)
    current = 1e-5 * vgs ** 2 + 1e-12
    assert np.allclose(tables.drain_current(current, "pfet"), current)
    assert raises(tables.drain_current, current, "nfet")
    assert raises(tables.drain_current, -current, "pfet")


def test_threshold_and_sigma():
    vgs = np.arange(0.0, 1.4001, 0.005)
    width, length = 0.84, 0.30
    offsets = np.array([-0.030, -0.010, 0.000, 0.010, 0.030, 0.045])
    currents = np.array([tables.THRESHOLD_CURRENT * width / length * np.exp((vgs - 0.5 - shift) / SLOPE)
                         for shift in offsets])
    result = tables.mismatch_sigma(vgs, currents, width, length, 1.4)
    assert abs(result["vth_mean_v"] - (0.5 + offsets.mean())) < 1e-3
    assert abs(result["vth_sigma_v"] - np.std(offsets, ddof=1)) < 1e-3


def test_delay_line():
    fall, rise = tables.read_delays("noise\nfo4_result 7.0e-11 9.0e-11\n")
    assert (fall, rise) == (7.0e-11, 9.0e-11)


# ----------------------------------------------------------------------------
# Garbled or missing input
# ----------------------------------------------------------------------------

def test_garbled_tables_raise():
    good = "v-sweep i(vn0)\n0 -1e-9\n0.1 -2e-9\n0.2 -4e-9\n"
    assert tables.read_table(good, ["i(vn0)"])["i(vn0)"][2] == -4e-9
    assert raises(tables.read_table, good, ["i(vn1)"])
    assert raises(tables.read_table, good.replace("-2e-9", "abc"))
    assert raises(tables.read_table, good.replace(" -2e-9", ""))
    assert raises(tables.read_table, good.replace("-4e-9", "nan"))
    assert raises(tables.read_table, "")


def test_missing_delay_raises():
    assert raises(tables.read_delays, "ngspice printed nothing useful\n")
    assert raises(tables.read_delays, "fo4_result failed\n")
    assert raises(tables.read_delays, "fo4_result -1e-11 2e-11\n")


def test_failed_ngspice_raises(tmp_path):
    assert raises(tables.run_ngspice, tmp_path / "bad", "* broken\nx1 a b nosuchcell\n.end\n")
