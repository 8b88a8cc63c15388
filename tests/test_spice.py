import pytest

from musbiquad import spice


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\n.include nokit_models.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "bad.sp", "set num_threads=1\n")
    assert (tmp_path / "bad.log").is_file()


def test_a_clean_deck_returns_its_log(tmp_path):
    (tmp_path / "good.sp").write_text("good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in spice.run(tmp_path, "good.sp", "set num_threads=1\n")
