import pytest

from bedpam import crossings

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 100

[[spec]]
name = "rlm"
figure = "prbs.rlm"
min = 0.92

[[spec]]
name = "skew"
figure = "skew.skew_ps"
max = 30

[[spec]]
name = "skew_samples"
figure = "skew.skew_ps"
max = 30
samples = 30
statistic = "3sigma"
corners = ["fs_hot"]
"""


# the extra figures of each crossing's skew and prbs runs, as their post steps print them
PRINTED = {"skew": "skew_ps = 7\nskew_a_ps = 7\nskew_b_ps = 4\ndcd_ps = 3.5\ndcd_ps = -6.25\ndcd_ps = 1\n",
           "prbs": "rlm = 0.95\nskew_ps = 1.5\npreshoot_mv = 71\npreshoot_mv = 104\npreshoot_mv = 98\n"}


def runs(tmp_path, values, sample_values=None, printed=("sf_cold", "fs_hot")):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "runs" / "all" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for corner in printed:
        for bench, text in PRINTED.items():
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "post.log").write_text(text)
    if sample_values is not None:
        folder = tmp_path / "runs" / "samples_fs_hot" / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + sample_values)
    return config, tmp_path / "runs"


SAMPLES = ('skew,fs_hot,7.0,ps,schematic\n'
           'skew_samples,"fs_hot, 3sigma of 30 samples",10.1,ps,schematic\n'
           'skew_samples,"fs_hot, 3sigma of 30 samples",31.5,ps,schematic\n')


def test_worst_value_per_crossing_by_direction(tmp_path):
    values = ("rlm,sf_cold,0.95,,schematic\nrlm,sf_cold,0.93,,schematic\n"
              "skew,sf_cold,12.0,ps,schematic\nskew,sf_cold,18.5,ps,schematic\n"
              "rlm,fs_hot,0.97,,schematic\nskew,fs_hot,7.0,ps,schematic\n")
    config, folder = runs(tmp_path, values, SAMPLES)
    header, lines, open_items, _ = crossings.table(config, folder, "a test run")
    assert header[1].startswith("rlm") and header[3].startswith("skew_samples")
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["sf_cold"][:2] == ["0.93", "18.5"]
    assert rows["sf_cold"][2] == "not run"
    assert rows["fs_hot"] == ["0.97", "7", "31.5 (missed)", "-6.25", "104"]
    assert open_items == ["skew_samples at fs_hot: 31.5"]


def test_miss_is_listed(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.90,,schematic\nskew,sf_cold,31,ps,schematic\n")
    _, lines, open_items, _ = crossings.table(config, folder, "a test run")
    assert lines[0][1:3] == ["0.9 (missed)", "31 (missed)"]
    assert len(open_items) == 2


def test_crossing_without_a_value_is_listed(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.95,,schematic\n")
    _, lines, open_items, _ = crossings.table(config, folder, "a test run")
    assert lines[0][2] == "no value"
    assert open_items == ["skew at sf_cold: the run gave no value"]


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    with pytest.raises(crossings.RecordError):
        crossings.table(tmp_path / "crossings.toml", tmp_path / "nothing", "a test run")


def test_garbled_values_file_fails(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,fast,,schematic\n")
    with pytest.raises(crossings.RecordError):
        crossings.table(config, folder, "a test run")


def test_garbled_sample_values_are_listed(tmp_path):
    config, folder = runs(tmp_path, "rlm,fs_hot,0.95,,schematic\nskew,fs_hot,5,ps,schematic\n",
                          'skew_samples,"fs_hot, 3sigma of 30 samples",wide,ps,schematic\n')
    _, lines, open_items, _ = crossings.table(config, folder, "a test run")
    assert lines[0][3] == "no value"
    assert "skew_samples at fs_hot" in open_items[0]


def test_corner_outside_the_sweep_is_not_run(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.95,,schematic\nskew,sf_cold,5,ps,schematic\n", SAMPLES)
    _, lines, open_items, _ = crossings.table(config, folder, "a test run", sweep={"sf_cold"})
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["fs_hot"] == ["not run", "not run", "31.5 (missed)", "not run", "not run"]
    assert open_items == ["skew_samples at fs_hot: 31.5"]


@pytest.mark.parametrize("values, expected", [([3.0, -8.0, 5.0], "-8"), ([-3.0, 8.0], "8")])
def test_largest_delay_difference_keeps_its_sign(values, expected):
    assert crossings.extra_cell(values, "largest") == expected


def test_missing_extra_figure_is_listed(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.95,,schematic\nskew,sf_cold,5,ps,schematic\n", printed=())
    _, lines, open_items, _ = crossings.table(config, folder, "a test run")
    assert lines[0][-2:] == ["no value", "no value"]
    assert "dcd_ps at sf_cold: the run printed no value" in open_items


def test_garbled_extra_figure_fails(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.95,,schematic\nskew,sf_cold,5,ps,schematic\n")
    (folder / "all" / "spec" / "skew" / "sf_cold" / "post.log").write_text("dcd_ps = slow\n")
    with pytest.raises(crossings.RecordError):
        crossings.table(config, folder, "a test run")


def test_record_is_one_line_a_crossing(tmp_path):
    config, folder = runs(tmp_path, "rlm,sf_cold,0.95,,schematic\nskew,sf_cold,5,ps,schematic\n"
                          "rlm,fs_hot,0.97,,schematic\nskew,fs_hot,7,ps,schematic\n", SAMPLES)
    text = crossings.render(*crossings.table(config, folder, "a test run"))
    lines = text.splitlines()
    assert any(line.startswith("sf_cold ") and "0.95" in line and "-6.25" in line for line in lines)
    assert any(line.startswith("fs_hot ") and "31.5 (missed)" in line for line in lines)
    assert "   * - skew_samples\n     - max 30" in text
    assert "   * - dcd_ps\n     - none, printed beside the rows" in text
    assert "- skew_samples at fs_hot: 31.5" in text


RESULTS_CONFIG = """
include = "{limits}"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 100

[[spec]]
name = "power"
figure = "prbs.power_mw"
max = 18
corners = ["tt"]

[[spec]]
name = "skew_corners"
figure = "skew.skew_ps"
max = 30
samples = 30
statistic = "3sigma"
corners = ["fs_hot"]
"""

RESULTS_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "rlm"
figure = "prbs.rlm"
min = 0.92

[[spec]]
name = "skew"
figure = "skew.skew_ps"
max = 30
samples = 30
statistic = "3sigma"
"""


def result_runs(tmp_path, plain, samples):
    limits = tmp_path / "limits.toml"
    limits.write_text(RESULTS_LIMITS)
    config = tmp_path / "bedpam.toml"
    config.write_text(RESULTS_CONFIG.format(limits=limits))
    for run, values in (("all", plain), ("samples", samples)):
        spec = tmp_path / "runs" / run / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for corner in ("tt", "fs_hot"):
        for bench, text in PRINTED.items():
            (tmp_path / "runs" / "all" / "spec" / bench / corner).mkdir(parents=True)
            (tmp_path / "runs" / "all" / "spec" / bench / corner / "post.log").write_text(text)
    return config, tmp_path / "runs"


def test_results_give_a_column_per_corner_with_included_rows(tmp_path):
    plain = ("rlm,tt,0.98,,extracted\nrlm,fs_hot,0.91,,extracted\npower,tt,15.5,mW,extracted\n"
             "skew,tt,9,ps,extracted\nskew,fs_hot,14,ps,extracted\nskew_corners,fs_hot,14,ps,extracted\n")
    samples = ('skew,"tt, 3sigma of 30 samples",22,ps,extracted\n'
               'skew_corners,"fs_hot, 3sigma of 30 samples",26.5,ps,extracted\n')
    config, folder = result_runs(tmp_path, plain, samples)
    header, lines, open_items = crossings.results(config, folder)
    assert header == ["Row", "Limit", "tt", "fs_hot"]
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["rlm"] == ["at least 0.92", "0.98", "0.91 (missed)"]
    assert rows["power"] == ["at most 18", "15.5", ""]
    # the locked skew row is sampled at the typical corner alone
    assert rows["skew"] == ["at most 30", "22", ""]
    assert rows["skew, no mismatch"] == ["", "9", ""]
    assert rows["skew_corners"] == ["at most 30", "", "26.5"]
    assert rows["dcd_ps"] == ["", "-6.25", "-6.25"]
    assert rows["skew_b_ps"] == ["", "4", "4"] and rows["optics_skew_ps"] == ["", "1.5", "1.5"]
    assert open_items == ["rlm at fs_hot: 0.91"]


def test_results_take_the_nominal_skew_from_the_bench_when_signoff_kept_none(tmp_path):
    samples = 'skew,"tt, 3sigma of 30 samples",22,ps,extracted\n'
    config, folder = result_runs(tmp_path, "rlm,tt,0.98,,extracted\n", samples)
    _, lines, _ = crossings.results(config, folder)
    rows = {cells[0]: cells[1:] for cells in lines}
    # the skew bench printed skew_ps = 7 at both corners, and the locked row bears on tt alone
    assert rows["skew, no mismatch"] == ["", "7", ""]
    assert rows["skew_corners, no mismatch"] == ["", "", "7"]


def test_results_list_a_corner_without_a_value(tmp_path):
    config, folder = result_runs(tmp_path, "rlm,tt,0.98,,extracted\n", "")
    _, lines, open_items = crossings.results(config, folder)
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["rlm"][2] == "no value"
    assert "skew at tt: the run gave no value" in open_items
    assert rows["skew, no mismatch"][1] == "7"


def test_results_list_a_missing_nominal_skew(tmp_path):
    samples = 'skew_corners,"fs_hot, 3sigma of 30 samples",26.5,ps,extracted\n'
    config, folder = result_runs(tmp_path, "rlm,tt,0.98,,extracted\n", samples)
    (folder / "all" / "spec" / "skew" / "fs_hot" / "post.log").unlink()
    _, lines, open_items = crossings.results(config, folder)
    rows = {cells[0]: cells[1:] for cells in lines}
    assert rows["skew_corners, no mismatch"] == ["", "", "no value"]
    assert "skew_corners without mismatch at fs_hot: the run gave no value" in open_items
