import pytest

from musbiquad import crossings


def test_header_names_the_crossing_files(monkeypatch):
    pdk = crossings.os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    crossing = crossings.Crossing("x", "ss", 3.0, -40, "res_low__cap_low")
    text = crossings.header(crossing, pdk)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text
    assert "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=3" in text


def test_header_of_a_missing_kit_fails(tmp_path):
    crossing = crossings.Crossing("x", "ss", 3.0, -40, "res_low__cap_low")
    with pytest.raises(crossings.CrossingError):
        crossings.header(crossing, tmp_path / "nokit")


def test_figures_read_name_equals_number():
    text = "lp_f0_mhz = 1.21\nnoise: 3 = x\npm_deg = 70.1 deg\nthd_dbc = -47.5\nbad = nan_value\n"
    assert crossings.figures(text) == {"lp_f0_mhz": 1.21, "thd_dbc": -47.5}


@pytest.mark.parametrize("value, verdict", [(0.5, "missed"), (1.0, "met"), (1.5, "missed")])
def test_judge_both_bounds(value, verdict):
    row = {"name": "f0", "figure": "ac.lp_f0_mhz", "min": 0.7, "max": 1.3}
    assert crossings.judge(row, {"ac": {"lp_f0_mhz": value}}) == (value, verdict)


def test_a_missing_figure_is_not_a_pass():
    row = {"name": "f0", "figure": "ac.lp_f0_mhz", "max": 1.3}
    assert crossings.judge(row, {"ac": {}}) == (None, "not measured")
    assert crossings.judge(row, {}) == (None, "not measured")
