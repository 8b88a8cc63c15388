import numpy as np
import pytest

from musbiquad import record

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_a_sweep_gives_the_widest_passing_run_of_levels(tmp_path):
    lines = []
    figures = {1.5: (-30, -20, -35), 1.6: (-45, -41, -50), 1.7: (-47, -43, -52), 1.8: (-48, -44, -52), 1.9: (-46, -39, -50)}
    for vcm, row in figures.items():
        for corner, value in zip(record.CORNERS, row):
            lines.append(f"thd_100k,{corner} vcm={vcm},{value},dBc,schematic")
    values = record.read_values(write(tmp_path, "\n".join(lines) + "\n"))
    table, points = record.sweep_table(values, "thd_100k", "vcm", record.CORNERS)
    assert "| 1.7 | -47.0 | -43.0 | -52.0 |" in table
    assert record.passing_range(points, record.CORNERS, -40) == (1.6, 1.8)


def test_no_passing_level_gives_none(tmp_path):
    values = record.read_values(write(tmp_path, "thd_100k,tt vcm=1.5,-30,dBc,schematic\n"))
    _, points = record.sweep_table(values, "thd_100k", "vcm", ["tt"])
    assert record.passing_range(points, ["tt"], -40) is None


def test_a_missing_corner_at_a_level_fails(tmp_path):
    values = record.read_values(write(tmp_path, "thd_100k,tt vcm=1.5,-50,dBc,schematic\n"))
    _, points = record.sweep_table(values, "thd_100k", "vcm", record.CORNERS)
    with pytest.raises(record.RecordError, match="ss_cold"):
        record.passing_range(points, record.CORNERS, -40)


def test_a_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no number"):
        record.read_values(write(tmp_path, "lp_q,tt,nan?,,schematic\n"))


def test_an_empty_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no figure"):
        record.read_values(write(tmp_path, ""))


def test_the_corner_table_spans_the_samples(tmp_path):
    body = "lp_q,tt,0.70,,schematic\nlp_q,tt sample 1,0.68,,schematic\nlp_q,ss_cold,0.69,,schematic\n"
    table = record.corner_table(record.read_values(write(tmp_path, body)), ["tt", "ss_cold", "ff_hot"])
    assert "| lp_q |  | 0.68 to 0.7 | 0.69 |  |" in table


def test_a_where_with_a_sample_and_a_setting_is_split():
    assert record.split_where("tt sample 3 vcm=1.7") == ("tt", {"sample": 3.0, "vcm": 1.7})


def test_an_unparsed_where_fails():
    with pytest.raises(record.RecordError, match="unparsed"):
        record.split_where("tt vcm")


def test_the_corner_table_marks_and_lists_misses(tmp_path):
    body = "psrr,tt,32.5,dB,schematic\npsrr,ss_cold,41,dB,schematic\n"
    limits = {"psrr": (40, None, False)}
    table = record.corner_table(record.read_values(write(tmp_path, body)), ["tt", "ss_cold"], limits)
    assert "| psrr | dB | min 40 | 32.5 (miss) | 41 |" in table
    assert "Missed: psrr at tt." in table


def test_a_row_without_a_limit_fails(tmp_path):
    values = record.read_values(write(tmp_path, "lp_q,tt,0.7,,schematic\n"))
    with pytest.raises(record.RecordError, match="no limit"):
        record.corner_table(values, ["tt"], {})


def test_limits_are_read_through_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "lp_q"\nfigure = "ac.lp_q"\nmin = 0.6\nmax = 0.8\n')
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path}/limits.toml"\n[[spec]]\nname = "dr"\nfigure = "n.dr"\nmin = 53\nstretch = true\n')
    limits = record.read_limits(tmp_path / "main.toml")
    assert limits == {"lp_q": (0.6, 0.8, False), "dr": (53, None, True)}


def write_sample(folder, offset, gain, f0=0.94, q=0.71):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"noise\nlp_dc_v = 1.8\nlp_offset_mv = {offset}\n")
    (folder / "post.log").write_text(f"lp_f0_mhz = {f0}\nlp_q = {q}\nlp_gain_db = {gain}\n")


def test_mismatch_statistics_and_worst_in_both_orders(tmp_path):
    offsets = [10.0 * (index - 15) for index in range(31)]
    for order, values in (("rising", offsets), ("falling", offsets[::-1])):
        for index, offset in enumerate(values):
            write_sample(tmp_path / order / "ac" / f"tt_sample_{index + 1}", offset, 0.1 - 0.01 * index)
        found = record.write_mismatch(tmp_path / order, tmp_path / f"{order}.md")
        assert found["lp_offset_mv"][2] == -150.0
        assert found["lp_offset_mv"][3] == 150.0
        assert found["lp_offset_mv"][1] == pytest.approx(np.std(offsets, ddof=1))
        assert found["lp_gain_db"][2] == pytest.approx(-0.2)
        assert "| lp dc level less vcm | mV |" in (tmp_path / f"{order}.md").read_text()


def test_mismatch_refuses_too_few_samples_or_a_garbled_log(tmp_path):
    for index in range(29):
        write_sample(tmp_path / "ac" / f"tt_sample_{index + 1}", 1.0, 0.0)
    with pytest.raises(record.RecordError, match="fewer than 30"):
        record.write_mismatch(tmp_path, tmp_path / "out.md")
    write_sample(tmp_path / "ac" / "tt_sample_30", 1.0, 0.0)
    (tmp_path / "ac" / "tt_sample_30" / "post.log").write_text("lp_gain_db = nan?\n")
    with pytest.raises(record.RecordError):
        record.write_mismatch(tmp_path, tmp_path / "out.md")


# records of the adc window over capacitance and of thd over frequency

def adc_sweep(skip=None):
    lines = []
    for number, capacitance in enumerate(record.ADC_CAPACITANCES_F):
        for offset, corner in enumerate(record.CORNERS):
            if (capacitance, corner) == skip:
                continue
            high = 150 + 50 * number + offset
            lines.append(f"adc_window_high,{corner} cadc={capacitance:g},{high},ns,schematic")
            lines.append(f"adc_window_low,{corner} cadc={capacitance:g},{high - 20},ns,schematic")
            lines.append(f"adc_overshoot,{corner} cadc={capacitance:g},{300 - 30 * number - offset},mV,schematic")
    lines.append("adc_window_8p,tt cadc=8e-12,300,ns,schematic")
    return "\n".join(lines) + "\n"


def test_the_adc_record_gives_both_windows_and_the_overshoot_at_each_capacitance(tmp_path):
    write(tmp_path, adc_sweep())
    target = tmp_path / "adc_capacitance.md"
    found = record.write_adc_capacitance(tmp_path, target)
    text = target.read_text()
    assert "| 8 | 300 / 280 | 301 / 281 | 302 / 282 | 210 / 209 / 208 |" in text
    assert "| 1 | 150 / 130 | 151 / 131 | 152 / 132 | 300 / 299 / 298 |" in text
    assert "--at cadc=1e-12,2e-12,5e-12,8e-12" in text
    assert found[("adc_window_low", 5e-12, "ss_cold")] == 231


def test_the_adc_record_without_a_corner_at_a_capacitance_fails(tmp_path):
    write(tmp_path, adc_sweep(skip=(5e-12, "ff_hot")))
    with pytest.raises(record.RecordError, match="5e-12 at ff_hot"):
        record.write_adc_capacitance(tmp_path, tmp_path / "adc_capacitance.md")
    assert not (tmp_path / "adc_capacitance.md").exists()


def test_the_adc_record_of_a_run_not_swept_over_capacitance_fails(tmp_path):
    write(tmp_path, "adc_window_high,tt,200,ns,schematic\n")
    with pytest.raises(record.RecordError, match="not swept over cadc"):
        record.write_adc_capacitance(tmp_path, tmp_path / "adc_capacitance.md")


def thd_sweep(tones=record.THD_TONES_HZ):
    lines = []
    for tone in tones:
        for offset, corner in enumerate(record.CORNERS):
            lines.append(f"thd_100k,{corner} ftone={tone:.1f},{-50 + 8 * np.log10(tone / 1e5) + offset:.2f},dBc,schematic")
            lines.append(f"thd_100k_stretch,{corner} ftone={tone:.1f},-1,dBc,schematic")
    return "\n".join(lines) + "\n"


def test_the_thd_record_gives_each_tone_at_each_corner(tmp_path):
    write(tmp_path, thd_sweep())
    target = tmp_path / "thd_frequency.md"
    points = record.write_thd_frequency(tmp_path, target)
    text = target.read_text()
    assert "| 100 | -50.0 | -49.0 | -48.0 |" in text
    assert "| 1000 | -42.0 | -41.0 | -40.0 |" in text
    assert "--at ftone=100e3,200e3,500e3,1e6 --at vcm=1.8" in text
    assert points[(500e3, "tt")] == pytest.approx(-50 + 8 * np.log10(5), abs=0.01)


def test_the_thd_record_without_a_tone_fails(tmp_path):
    write(tmp_path, thd_sweep(record.THD_TONES_HZ[:3]))
    with pytest.raises(record.RecordError, match="1e\\+06 at tt"):
        record.write_thd_frequency(tmp_path, tmp_path / "thd_frequency.md")


def test_the_record_command_names_its_records(tmp_path, capsys):
    assert record.main(["record", "thd-frequency", str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert record.main(["record", "thd", str(tmp_path), str(tmp_path / "out.md")]) == 2
    assert "adc-capacitance" in capsys.readouterr().err


def test_crossing_names_are_the_configurations_own_corners_in_order(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('include = "signoff/musbiquad.toml"\n\n[[corner]]\nname = "b_cold"\nprocess = "ss"\n\n'
                      '[[corner]]\nname = "a_hot"\nprocess = "ff"\n')
    assert record.crossing_names(config) == ["b_cold", "a_hot"]


def test_a_crossing_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('include = "signoff/musbiquad.toml"\n')
    with pytest.raises(record.RecordError, match="adds no corner"):
        record.crossing_names(config)
