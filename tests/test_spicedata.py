from pathlib import Path

import numpy as np
import pytest

from gemq import spicedata
from gemq.spicedata import read_values, read_wrdata

CASES = Path(__file__).parent / "cases"
AC = CASES / "rc_ac.wrdata"
TRAN = CASES / "rc_tran.wrdata"

# RC low-pass of the fixtures, driven by V1 (ac 1, sin 1 V at 40 GHz)
R_OHM = 50.0
C_FARAD = 100e-15
F_SINE = 40e9


def garbled(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# NGSPICE FIXTURES

def test_ac_complex_columns():
    data = read_wrdata(AC, ["v(out)", "vdb(out)", "i(v1)"])
    f = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * f * R_OHM * C_FARAD)
    np.testing.assert_allclose(f, [10e9, 20e9, 30e9, 40e9])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-8)
    np.testing.assert_allclose(data["vdb(out)"], 20 * np.log10(abs(expected)), rtol=1e-8)
    assert not np.iscomplexobj(data["vdb(out)"])
    # source current flows into its + terminal
    np.testing.assert_allclose(data["i(v1)"], (expected - 1) / R_OHM, rtol=1e-8)


def test_tran_columns_on_uneven_steps():
    data = read_wrdata(TRAN, ["v(in)", "v(out)", "i(v1)"])
    t = data["time"]
    assert np.ptp(np.diff(t)) > 1e-12
    np.testing.assert_allclose(data["v(in)"], np.sin(2 * np.pi * F_SINE * t), atol=1e-9)
    np.testing.assert_allclose(data["i(v1)"], (data["v(out)"] - data["v(in)"]) / R_OHM,
                               rtol=1e-6, atol=1e-12)


def test_names_ignore_case():
    data = read_wrdata(TRAN, ["V(OUT)", "TIME"])
    assert set(data) == {"time", "V(OUT)", "TIME"}
    np.testing.assert_array_equal(data["V(OUT)"], read_wrdata(TRAN, ["v(out)"])["v(out)"])


# BROKEN INPUT

def test_missing_file_and_name(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.wrdata", ["v(out)"])
    with pytest.raises(ValueError, match="v\\(nope\\)"):
        read_wrdata(TRAN, ["v(out)", "v(nope)"])
    with pytest.raises(ValueError):
        read_wrdata(TRAN, ["frequency"])


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: lines[1:],
    lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
    lambda lines: lines[:-1] + [lines[-1][:40]],
    lambda lines: lines[:4] + [lines[4].replace("e-", "x-", 1)] + lines[5:],
    lambda lines: lines[:4] + [lines[4].replace(lines[4].split()[2], "nan")] + lines[5:],
    lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:],
    lambda lines: lines[:4] + [lines[4], lines[4]] + lines[5:],
    lambda lines: lines[:3] + [""] + lines[3:],
], ids=["empty", "header only", "no header", "short row", "cut row", "bad number",
        "nan", "swapped rows", "repeated row", "blank line"])
def test_garbled_tran_raises(tmp_path, edit):
    with pytest.raises(ValueError):
        read_wrdata(garbled(tmp_path, TRAN, edit), ["v(out)"])


def test_ambiguous_headers_raise(tmp_path):
    def rename(header):
        return lambda lines: [header] + lines[1:]

    # real v(out) written twice reads like one complex vector
    def repeat_out(lines):
        rows = [line.split() for line in lines[1:]]
        return [" time v(in) v(out) v(out)"] + [" ".join(row[:3] + row[2:3]) for row in rows]

    with pytest.raises(ValueError, match="twice"):
        read_wrdata(garbled(tmp_path, TRAN, repeat_out), ["v(out)"])

    # an unnamed expression puts a blank into its name
    def blank_name(lines):
        rows = [line.split() for line in lines[1:]]
        return [" time v(in) v(out)-v(in) -i(v1)"] + [" ".join(row[:3]) for row in rows]

    with pytest.raises(ValueError):
        read_wrdata(garbled(tmp_path, TRAN, blank_name), ["v(in)"])

    # without wr_singlescale the scale comes back before every vector
    scales = garbled(tmp_path, TRAN, rename(" time v(in) time v(out)"))
    with pytest.raises(ValueError):
        read_wrdata(scales, ["v(in)"])


# PRINTED FIGURES

NGSPICE_LOG = """
Error: measure  tnever  when(WHEN) : out of interval
 .meas tran tnever when v(out)=5 cross=1 failed!

vmax                =  2.544818e-01 at=  4.592800e-10
avgval              =  3.625651e-02 from=  1.000000e-09 to=  2.000280e-09
tcross              =   1.96912e-10
tdel                =  1.135787e-10 targ=  1.969121e-10 trig=  8.333343e-11
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db = 3.5
g = -3.5000000000e+00
vmax                =  2.544818e-01 at=  4.592800e-10
Total analysis time (seconds) = 0.0306205
Stack = 0 bytes.
"""


def test_read_values_from_ngspice_log():
    assert read_values(NGSPICE_LOG) == {
        "vmax": 0.2544818, "avgval": 0.03625651, "tcross": 1.96912e-10,
        "tdel": 1.135787e-10, "gain_db": 3.5, "g": -3.5}


@pytest.mark.parametrize("line", [
    "pout_dbm = failed",
    "pout_dbm = ",
    "pout_dbm = nan",
    "pout_dbm = 1.2.3",
    "pout_dbm = 6.1 mW",
    '"pout_dbm = 0 1"',
    "pout_dbm = 1.595277e-02,-1.252928e-01",
    "pout_dbm = 6.1\npout_dbm = 6.2",
])
def test_unreadable_value_raises(line):
    with pytest.raises(ValueError, match="pout_dbm"):
        read_values("gain_db = 12.0\n" + line + "\n")


def test_pick_reads_named_figures_among_other_lines():
    log = "Doing analysis\ncode_found          =  2.200000e+01\nTotal DRAM available = 24103.8 MB.\nt_done = 1.32e-06 from= 1e-07 to= 2e-06\n"
    assert spicedata.pick(log, ["code_found", "t_done"]) == {"code_found": 22.0, "t_done": 1.32e-06}


def test_pick_refuses_missing_failed_and_conflicting_figures():
    with pytest.raises(ValueError):
        spicedata.pick("other = 1\n", ["code_found"])
    with pytest.raises(ValueError):
        spicedata.pick("code_found = failed\n", ["code_found"])
    with pytest.raises(ValueError):
        spicedata.pick("code_found = 3\ncode_found = 4\n", ["code_found"])
