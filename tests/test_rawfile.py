import shutil
import subprocess

import numpy as np
import pytest

from musbiquad import rawfile

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.sp", folder)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


def test_binary_complex_matches_rc(raws):
    plot = rawfile.read_one(raws / "rc_ac.raw")
    frequency = plot["frequency"].real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)


def test_ascii_real_reads_time_and_vectors(raws):
    plot = rawfile.read_one(raws / "rc_tran_ascii.raw")
    time = plot["time"]
    assert time[-1] == pytest.approx(4e-6)
    assert plot["v(in)"].max() == pytest.approx(1.0)
    assert 0.9 < plot["v(out)"].max() < 1.0


def test_truncated_binary_fails(raws, tmp_path):
    blob = (raws / "rc_ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(raws, tmp_path):
    text = (raws / "rc_tran_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(raws, tmp_path):
    blob = (raws / "rc_ac.raw").read_bytes().replace(b"No. Points", b"No. Pqints")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_garbled_ascii_value_fails(raws, tmp_path):
    text = (raws / "rc_tran_ascii.raw").read_text()
    head, _, values = text.partition("Values:\n")
    lines = values.splitlines()
    lines[6] = "\tgarbage"
    bad = tmp_path / "bad.raw"
    bad.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(rawfile.RawFileError, match="unreadable value"):
        rawfile.read(bad)


def test_not_a_raw_file_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"\x00\x01 not a raw file")
    with pytest.raises(rawfile.RawFileError, match="not an ngspice raw file"):
        rawfile.read(bad)


def test_missing_vector_names_what_there_is(raws):
    plot = rawfile.read_one(raws / "rc_ac.raw")
    with pytest.raises(KeyError, match="v\\(out\\)"):
        plot["v(lp)"]
