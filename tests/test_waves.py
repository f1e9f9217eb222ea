import pathlib

import numpy as np
import pytest

from tdc.measure import crossings
from tdc.waves import WaveformError, read_wrdata, vector_key

CASES = pathlib.Path(__file__).parent / "cases"
PROBE = ["v(a)", "v(a_long_internal_node_name)", "v(b)", "i(vin)"]


def write(path, text):
    path.write_text(text)
    return path


# Files written by ngspice

@pytest.mark.parametrize("layout", ["single_names", "single", "pairs", "pairs_names"])
def test_ngspice_layouts_read_alike(layout):
    waves = read_wrdata(CASES / f"wrdata_{layout}.txt", PROBE)
    reference = read_wrdata(CASES / "wrdata_single_names.txt", PROBE)

    assert waves.time.size == 72
    assert waves.start == 0 and waves.stop == pytest.approx(1.2e-9)
    for name in PROBE:
        np.testing.assert_array_equal(waves[name], reference[name])


def test_ngspice_pulse_edges_and_source_current():
    waves = read_wrdata(CASES / "wrdata_pairs_names.txt", PROBE)

    # pulse from 0.2 ns with 100 ps ramps and 400 ps flat top
    assert crossings(waves.time, waves["v(a)"], 0.6, "rise") == pytest.approx([0.25e-9], abs=1e-15)
    assert crossings(waves.time, waves["v(a)"], 0.6, "fall") == pytest.approx([0.75e-9], abs=1e-15)

    # current into the + terminal is negative while the source charges the load
    rising = (waves.time > 0.2e-9) & (waves.time < 0.3e-9)
    assert np.all(waves["i(vin)"][rising] < 0)
    assert np.max(waves["v(b)"]) < np.max(waves["v(a_long_internal_node_name)"]) < 1.2


def test_header_lookup_ignores_order_and_hierarchy(tmp_path):
    path = write(tmp_path / "w.txt",
                 " time  v(xcore.xrep.sb_in)  v(xcore.xrep.sa_in)  i(vdd)\n"
                 " 0  1  2  3\n"
                 " 1e-9  4  5  6\n")
    waves = read_wrdata(path, ["v(sa_in)", "sb_in", "i(vdd)"])

    np.testing.assert_array_equal(waves["v(sa_in)"], [2, 5])
    np.testing.assert_array_equal(waves["sb_in"], [1, 4])
    np.testing.assert_array_equal(waves["i(vdd)"], [3, 6])


def test_vector_keys():
    assert vector_key("V(XCORE.SA_IN)") == ("v", "sa_in")
    assert vector_key("sa_in") == ("v", "sa_in")
    assert vector_key("i(vdd)") == ("i", "vdd")
    assert vector_key("vdd#branch") == ("i", "vdd")
    assert vector_key("v(vdd)") != vector_key("i(vdd)")


def test_headerless_pairs_against_singlescale(tmp_path):
    single = read_wrdata(write(tmp_path / "s.txt", "0 1 2\n1 3 4\n"), ["x", "y"])
    pairs = read_wrdata(write(tmp_path / "p.txt", "0 1 0 2\n1 3 1 4\n"), ["x", "y"])

    for waves in (single, pairs):
        np.testing.assert_array_equal(waves.time, [0, 1])
        np.testing.assert_array_equal(waves["x"], [1, 3])
        np.testing.assert_array_equal(waves["y"], [2, 4])


# Broken files

BROKEN = {
    "empty": "",
    "blank": "\n\n",
    "header only": " time  v(a)\n",
    "one point": " 0 1\n",
    "no final newline": " 0 1\n 1e-9 2",
    "short last line": " 0 1 2\n 1e-9 2 3\n 2e-9 4\n",
    "text in data": " 0 1 2\n 1e-9 2 x\n",
    "nan": " 0 1 2\n 1e-9 nan 3\n",
    "time backwards": " 0 1 2\n 2e-9 2 3\n 1e-9 4 5\n",
    "blank line inside": " 0 1 2\n\n 1e-9 2 3\n",
    "second header": " time v(a) v(b)\n 0 1 2\n time v(a) v(b)\n 1e-9 2 3\n",
    "pair times differ": " 0 1 0 2\n 1e-9 3 2e-9 4\n",
    "column count": " 0 1 2 3 4\n 1e-9 1 2 3 4\n",
    "mixed header": " time 1 v(b)\n 0 1 2\n 1e-9 2 3\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_fails(tmp_path, case):
    path = write(tmp_path / "w.txt", BROKEN[case])
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_truncated_ngspice_file_fails(tmp_path):
    text = (CASES / "wrdata_single_names.txt").read_text()
    cut = text[: text.rindex("e-") + 2]
    with pytest.raises(WaveformError, match="truncated"):
        read_wrdata(write(tmp_path / "cut.txt", cut), PROBE)


def test_names_must_match_header(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) v(b)\n 0 1 2\n 1e-9 2 3\n")
    with pytest.raises(WaveformError, match="no vector v\\(c\\)"):
        read_wrdata(path, ["v(a)", "v(c)"])
    with pytest.raises(WaveformError, match="expected 3"):
        read_wrdata(path, ["v(a)", "v(b)", "v(c)"])


def test_ambiguous_name_fails(tmp_path):
    path = write(tmp_path / "w.txt", " time v(x1.sa_in) v(x2.sa_in)\n 0 1 2\n 1e-9 2 3\n")
    with pytest.raises(WaveformError, match="more than one"):
        read_wrdata(path, ["v(sa_in)", "v(x2.sa_in)"])
