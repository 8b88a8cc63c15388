import pytest

from musbiquad import supply, trim


def test_supply_figures_are_read_from_the_log():
    log = "code = 19\nactive_ua = 292.0\nsome other line\noff_na = 2.13\n"
    assert supply.figures(log) == {"active_ua": 292.0, "off_na": 2.13}


def test_a_supply_log_without_the_off_current_fails():
    with pytest.raises(trim.TrimError, match="off_na"):
        supply.figures("active_ua = 292.0\n")


def test_a_deck_at_code_sets_the_code_after_the_fixture(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    fixture = f".include {tmp_path}/benches/fixture.inc\n"
    (tmp_path / "benches" / "supply.sp").write_text("supply title\n" + fixture + "r1 a 0 1k\n.end\n")
    written = {}

    def capture(folder, name, text):
        written[name] = text
        return "log"

    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim, "_ngspice", capture)
    assert trim.deck_at_code(tmp_path, "supply", 19, "header.spice", "cells.spice") == "log"
    text = written["supply_trimmed.sp"]
    assert text.startswith("supply title\n.include header.spice\n.include cells.spice\n")
    assert fixture + ".param code=19\n" in text


def test_a_bench_without_the_fixture_cannot_be_run_at_a_code(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ivloop.sp").write_text("ivloop title\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(trim.TrimError, match="fixture"):
        trim.deck_at_code(tmp_path, "ivloop", 19, "header.spice", "cells.spice")
