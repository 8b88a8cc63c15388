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


def row(code, f0_mhz):
    return (code, f0_mhz * 1e6, 0.7, 1.0, 0.0)


def test_unfitted_lowest_codes_below_the_range_are_left_out():
    curve = [row(2, 0.45), row(3, 0.5)]
    assert trim.usable_curve(curve, {0: "delay", 1: "delay"}) == curve


def test_an_unfitted_code_above_a_fitted_one_fails():
    with pytest.raises(trim.TrimError, match="code 3"):
        trim.usable_curve([row(2, 0.45), row(4, 0.55)], {3: "delay"})


def test_unfitted_codes_next_to_the_range_fail():
    with pytest.raises(trim.TrimError, match="0.72 MHz"):
        trim.usable_curve([row(1, 0.72), row(2, 0.8)], {0: "delay"})


def test_a_sweep_with_nothing_fitted_fails():
    with pytest.raises(trim.TrimError, match="no code"):
        trim.usable_curve([], {0: "delay"})


def test_q_is_read_at_the_picked_code():
    curve = [(15, 0.95e6, 0.66, 1.0, 0.0), (16, 1.0e6, 0.71, 1.0, 0.0), (17, 1.05e6, 0.76, 1.0, 0.0)]
    assert trim.q_at(curve, 16) == 0.71
    assert trim.q_at(list(reversed(curve)), 17) == 0.76


def test_q_at_a_code_off_the_curve_fails():
    with pytest.raises(trim.TrimError, match="code 3"):
        trim.q_at([row(2, 0.45), row(4, 0.55)], 3)
