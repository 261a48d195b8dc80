import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import drawn_current
from waves import check_waveform, interpolate, read_wrdata

# both case files were written by hand in ngspice's wrdata format: the
# default layout with a time column per vector, and the single-scale
# layout with the header that `set wr_vecnames` adds
CASES = Path(__file__).parent / "cases"
TIME = np.array([0.0, 1.0e-10, 2.5e-10, 4.0e-10, 6.25e-10])
PAD = np.array([0.9, 0.9, 1.35, 1.8, 1.8])
IVDDQ = np.array([-2e-3, -2e-3, -5e-3, -8e-3, -8e-3])


@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_single.txt"])
def test_read_both_layouts(name):
    waves = read_wrdata(CASES / name, ["pad", "ivddq"])
    assert set(waves) == {"time", "pad", "ivddq"}
    assert np.array_equal(waves["time"], TIME)
    assert np.array_equal(waves["pad"], PAD)
    assert np.array_equal(waves["ivddq"], IVDDQ)


def test_read_ngspice_output(tmp_path):
    shutil.copy(CASES / "wrdata_probe.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "wrdata_probe.sp"], cwd=tmp_path, check=True, capture_output=True)
    names = ["a", "b", "isource"]
    pairs = read_wrdata(tmp_path / "wrdata_probe_pairs.txt", names)
    single = read_wrdata(tmp_path / "wrdata_probe_single.txt", names)
    assert pairs["time"].size == 68
    for name in ["time"] + names:
        assert np.array_equal(pairs[name], single[name])

    # v1 drives r1 from its + terminal, so ngspice reports the current as negative
    drawn = drawn_current(pairs["isource"])
    assert drawn == pytest.approx((pairs["a"] - pairs["b"]) / 1e3, rel=1e-6, abs=1e-12)
    assert drawn.max() > 0.5e-3


def test_read_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0 1.0\n 1e-10 2.0\n")
    waves = read_wrdata(path, ["a"])
    assert np.array_equal(waves["a"], [1.0, 2.0])


def test_interpolate():
    waves = read_wrdata(CASES / "wrdata_pairs.txt", ["pad", "ivddq"])
    values = interpolate(waves["time"], waves["pad"], [1.75e-10, 5e-10, 0.0])
    assert values == pytest.approx([1.125, 1.8, 0.9], abs=1e-12)
    with pytest.raises(ValueError):
        interpolate(waves["time"], waves["pad"], [7e-10])
    with pytest.raises(ValueError):
        interpolate(waves["time"], waves["pad"], [-1e-12])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["pad"])


@pytest.mark.parametrize("text", ["", "\n  \n", " time v(pad)\n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["pad"])


GARBLED = {
    "short row": " 0.0 0.9 0.0 1.0\n 1e-10 0.9 1e-10\n",
    "long row": " 0.0 0.9 0.0 1.0\n 1e-10 0.9 1e-10 1.0 5.0\n",
    "non-numeric": " 0.0 0.9 0.0 1.0\n 1e-10 0.9x 1e-10 1.0\n",
    "nan": " 0.0 0.9 0.0 1.0\n 1e-10 nan 1e-10 1.0\n",
    "repeated time": " 0.0 0.9 0.0 1.0\n 0.0 0.9 0.0 1.0\n",
    "falling time": " 1e-10 0.9 1e-10 1.0\n 0.0 0.9 0.0 1.0\n",
    "time columns differ": " 0.0 0.9 0.0 1.0\n 1e-10 0.9 2e-10 1.0\n",
    "header in the data": " 0.0 0.9 0.0 1.0\n time v(a) time v(b)\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled(tmp_path, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b"])


def test_wrong_name_count():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pairs.txt", ["pad"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pairs.txt", ["pad", "ivddq", "extra"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_single.txt", ["pad", "ivddq", "extra"])


def test_bad_names():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pairs.txt", ["pad", "pad"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pairs.txt", ["time", "ivddq"])


def test_check_waveform():
    with pytest.raises(ValueError):
        check_waveform([0.0])
    with pytest.raises(ValueError):
        check_waveform([0.0, 1.0], [1.0])
    with pytest.raises(ValueError):
        check_waveform([0.0, np.inf])
