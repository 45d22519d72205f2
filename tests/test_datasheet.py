import pytest

from wimshunt import datasheet
from wimshunt.measure import MeasureError

ROWS = [
    {"name": "gain", "figure": "dc.gain_vv", "min": 19.8, "max": 20.2, "unit": "V/V"},
    {"name": "model_agreement", "figure": "model.cmrr_delta_db", "max": 3, "unit": "dB"},
    {"name": "cmrr_stretch", "figure": "cmrr.cmrr_db", "min": 100, "unit": "dB", "stretch": True},
]


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return str(path)


def test_table_takes_least_typical_and_greatest(tmp_path):
    path = values_file(tmp_path, ["gain,slow_cold vcm=0.0,19.98,V/V,schematic", "gain,tt vcm=0.0,20.04,V/V,schematic",
                                  "gain,fast_hot vcm=1.5,20.07,V/V,schematic", "gain,tt vcm=1.5 sample 2,20.1,V/V,schematic",
                                  "model_agreement,tt sample 1,0.5,dB,schematic"])
    text = datasheet.table(ROWS, datasheet.read_values(path))
    assert "| gain | min 19.8, max 20.2 | 19.98 | 20.04 | 20.1 | V/V | extracted core, divider in Icarus |" in text
    assert "| model_agreement | max 3 | 0.5 |  | 0.5 | dB | model against extracted core |" in text
    assert "| cmrr_stretch (stretch) | min 100 | not measured |" in text


def test_unreadable_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(values_file(tmp_path, ["gain,tt,twenty,V/V,schematic"]))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(str(tmp_path / "missing.csv"))


def test_datasheet_without_its_section_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# sheet\n")
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "dc.gain_vv"\nmin = 19.8\n')
    with pytest.raises(MeasureError):
        datasheet.write(values_file(tmp_path, ["gain,tt,20.0,V/V,schematic"]), str(sheet), "run", [str(config)])


def test_section_is_replaced_in_place(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"before\n{datasheet.START}\nold\n{datasheet.END}\nafter\n")
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "dc.gain_vv"\nmin = 19.8\n')
    datasheet.write(values_file(tmp_path, ["gain,tt,20.0,V/V,schematic"]), str(sheet), "the test run", [str(config)])
    text = sheet.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "old" not in text
    assert "From the test run." in text and "| gain | min 19.8 | 20 | 20 | 20 |" in text


# SAMPLES AFTER THE CHOPPING EDGES
def function_runs(tmp_path, runs):
    folder = tmp_path / "function"
    for where, (low, high, off) in runs.items():
        (folder / where).mkdir(parents=True)
        lines = ["gain_vv = 20.0"]
        for label, values in (("low", low), ("high", high)):
            lines += [f"{name}_sample_{label}_pct = {value}" for name, value in zip(("first", "second", "third"), values)]
        lines.append(f"samples_off = {off}")
        (folder / where / "post.log").write_text("\n".join(lines) + "\n")
    return str(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_sample_advice_follows_the_worst_run(tmp_path, order):
    runs = dict(list({"tt": ((-7.89, 1.03, 0.2), (-1.22, 2.59, 0.29), 2),
                      "slow_cold": ((-16.62, 3.63, 1.06), (-10.0, 5.54, 0.93), 3)}.items())[::order])
    text = datasheet.sample_table(datasheet.read_samples(function_runs(tmp_path, runs)))
    assert "| slow_cold | -16.62, +3.63, +1.06 | -10.00, +5.54, +0.93 | 3 |" in text
    assert "| tt | -7.89, +1.03, +0.20 | -1.22, +2.59, +0.29 | 2 |" in text
    assert "discard the first 3 samples" in text and "at slow_cold" in text


def test_sample_run_names_its_supply(tmp_path):
    folder = function_runs(tmp_path, {"slow_cold_vdd_3.6": ((0.5, 0.1, 0.0), (0.4, 0.1, 0.0), 0)})
    text = datasheet.sample_table(datasheet.read_samples(folder))
    assert "| slow_cold, AVDD 3.6 V | +0.50, +0.10, +0.00 |" in text and "Every sample lies within 1 %" in text


def test_sample_run_without_its_figures_fails(tmp_path):
    folder = function_runs(tmp_path, {"tt": ((1, 1, 1), (1, 1, 1), 1)})
    path = tmp_path / "function" / "tt" / "post.log"
    path.write_text(path.read_text().replace("samples_off", "samples_of"))
    with pytest.raises(MeasureError):
        datasheet.read_samples(folder)


def test_sample_run_that_failed_its_checks_fails(tmp_path):
    folder = function_runs(tmp_path, {"tt": ((1, 1, 1), (1, 1, 1), 1)})
    path = tmp_path / "function" / "tt" / "post.log"
    path.write_text("check failed: an output within 0.3 V of a rail\n" + path.read_text())
    with pytest.raises(MeasureError):
        datasheet.read_samples(folder)


def test_missing_function_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_samples(str(tmp_path / "function"))
