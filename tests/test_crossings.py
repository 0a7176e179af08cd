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


def runs(tmp_path, values, sample_values=None):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "runs" / "all" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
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
    assert rows["fs_hot"] == ["0.97", "7", "31.5 (missed)"]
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
    assert rows["fs_hot"] == ["not run", "not run", "31.5 (missed)"]
    assert open_items == ["skew_samples at fs_hot: 31.5"]
