import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[bench]]
name = "loop"
deck = "loop.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 60
unit = "dB"
about = "loop gain"

[[spec]]
name = "noise_stretch"
figure = "loop.noise_uv"
max = 25
unit = "uV"
stretch = true
about = "noise, stretch"

[[spec]]
name = "noise"
figure = "loop.noise_uv"
max = 40
unit = "uV"
about = "noise"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 70
unit = "dB"
corners = ["tt"]
about = "model SNDR"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CELLS = "* The cells of bench loop\n* stage1, extracted by the project\n.subckt stage1 a b\n.ends\n.subckt ota a b\n.ends\n"


def write_output(folder, values, statuses, cells=CELLS):
    (folder / "spec" / "loop" / "tt").mkdir(parents=True)
    (folder / "spec" / "loop" / "tt" / "cells.spice").write_text(cells)
    lines = [f"| {about} | x | | | | | | {status} |" for about, status in statuses.items()]
    (folder / "spec" / "table.md").write_text(HEADER + "\n".join(lines) + "\n")
    rows = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},dB,schematic" for name, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


ALL_LISTED = {"loop gain": "met", "noise, stretch": "missed", "noise": "met", "model SNDR": "not measured"}


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "demo.toml"
    path.write_text(CONFIG)
    return datasheet.load_config(path)


def gain_values(order):
    values = [("gain", "tt temp=-40", 71.0), ("gain", "tt temp=105", 75.0), ("gain", "ss_cold", 64.5)]
    return values if order else values[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_worst_at_each_corner_in_either_order(tmp_path, config, order):
    noise = [("noise", "tt", 30.6), ("noise", "ss_cold", 41.0), ("noise_stretch", "tt", 30.6),
             ("noise_stretch", "ss_cold", 41.0)]
    folder = write_output(tmp_path / "out", gain_values(order) + noise, ALL_LISTED)
    listings = datasheet.gather(config, [folder])
    lines, notes = datasheet.spec_lines(config, listings, [], datasheet.run_names([folder]))
    gain = [line for line in lines if "at least 60 dB" in line]
    assert "| tt | at least 60 dB | 71 dB | -40 C | +11 dB | met |" in gain[0]
    assert "| ss_cold | at least 60 dB | 64.5 dB | -40 C | +4.5 dB | met |" in gain[1]
    noise_lines = [line for line in lines if "at most 40 uV" in line]
    assert "| 41 uV | -40 C | -1 uV | missed |" in noise_lines[1]
    assert "stage1 extracted, rest schematic" in gain[0]


def test_stretch_row_follows_its_goal(config):
    order = [row.name for row in datasheet.stretch_beside_goals(config.rows)]
    assert order == ["gain", "noise", "noise_stretch", "sndr"]


def test_pending_row_without_value_carries_its_reason(tmp_path, config):
    folder = write_output(tmp_path / "out", gain_values(True) + [("noise", "tt", 30.0), ("noise", "ss_cold", 30.0),
                                                               ("noise_stretch", "tt", 30.0),
                                                               ("noise_stretch", "ss_cold", 30.0)], ALL_LISTED)
    listings = datasheet.gather(config, [folder])
    lines, notes = datasheet.spec_lines(config, listings, [("demo:spec:sndr", "the model bench is not built")],
                                        datasheet.run_names([folder]))
    sndr = [line for line in lines if "model SNDR" in line][0]
    assert "| tt | at least 70 dB | | | | pending |" in sndr
    assert notes == ["- `sndr`: the model bench is not built"]


def test_row_missing_from_the_table_fails(tmp_path, config):
    listed = {about: status for about, status in ALL_LISTED.items() if about != "noise"}
    folder = write_output(tmp_path / "out", gain_values(True), listed)
    with pytest.raises(datasheet.DatasheetError, match="noise"):
        datasheet.gather(config, [folder])


def test_missing_values_file_fails(tmp_path, config):
    folder = write_output(tmp_path / "out", gain_values(True), ALL_LISTED)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.gather(config, [folder])


def test_garbled_value_fails(tmp_path, config):
    folder = write_output(tmp_path / "out", [("gain", "tt", "seventy")], ALL_LISTED)
    with pytest.raises(datasheet.DatasheetError, match="seventy"):
        datasheet.gather(config, [folder])


def test_status_without_values_fails(tmp_path, config):
    folder = write_output(tmp_path / "out", gain_values(True), ALL_LISTED)
    with pytest.raises(datasheet.DatasheetError, match="noise"):
        datasheet.gather(config, [folder])


def test_each_corner_comes_from_the_first_folder_that_has_it(tmp_path, config):
    noise = [("noise", "tt", 30.0), ("noise_stretch", "tt", 30.0)]
    first = write_output(tmp_path / "first", [("gain", "tt", 70.0)] + noise, ALL_LISTED)
    second = write_output(tmp_path / "second", [("gain", "tt", 61.0), ("gain", "ss_cold", 65.0),
                                                ("sndr", "ss_cold", 50.0)] + noise,
                          {**ALL_LISTED, "model SNDR": "missed"})
    listings = datasheet.gather(config, [first, second])
    assert [(point.corner, point.value, point.folder) for point in listings["gain"].values] == \
        [("tt", 70.0, first), ("ss_cold", 65.0, second)]
    assert listings["sndr"].values == []
    lines, _ = datasheet.spec_lines(config, listings, [], datasheet.run_names([first, second]))
    noise_cold = [line for line in lines if "| ss_cold | at most 40 uV |" in line]
    assert noise_cold == ["|  | ss_cold | at most 40 uV | | | | not run | | |"]


def test_schematic_only_run(tmp_path, config):
    full = [("noise", "tt", 30.0), ("noise", "ss_cold", 30.0), ("noise_stretch", "tt", 30.0),
            ("noise_stretch", "ss_cold", 30.0)]
    folder = write_output(tmp_path / "out", gain_values(True) + full, ALL_LISTED, cells=".subckt ota a b\n.ends\n")
    assert datasheet.gather(config, [folder])["gain"].values[0].netlist == "schematic"


@pytest.mark.parametrize("phase, margin", [(-90.0, 90.0), (-120.0, 60.0), (-480.0, 60.0)])
def test_unity_crossing_and_margin(phase, margin):
    frequency = np.geomspace(1e3, 1e9, 121)
    gain = 20 * np.log10(1e6 / frequency)
    unity, found = datasheet.crossing(frequency, gain, np.full_like(frequency, phase))
    assert unity == pytest.approx(1e6, rel=1e-6)
    assert found == pytest.approx(margin)


def test_loop_that_never_crosses_fails():
    frequency = np.geomspace(1e3, 1e9, 13)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing(frequency, np.full_like(frequency, 10.0), np.zeros_like(frequency))


def test_wrdata_with_other_columns_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency ac3.tdb0\n 1e3 10\n 1e4 0\n")
    with pytest.raises(datasheet.DatasheetError, match="does not hold"):
        datasheet.read_wrdata(path, ["ac3.tdb0", "ac3.tph0"])


def test_allow_missing_prints_absent_rows(tmp_path, config):
    listed = {about: status for about, status in ALL_LISTED.items() if about != "model SNDR"}
    full = [("noise", "tt", 30.0), ("noise", "ss_cold", 30.0), ("noise_stretch", "tt", 30.0),
            ("noise_stretch", "ss_cold", 30.0)]
    folder = write_output(tmp_path / "out", gain_values(True) + full, listed)
    with pytest.raises(datasheet.DatasheetError, match="sndr"):
        datasheet.gather(config, [folder])
    listings = datasheet.gather(config, [folder], allow_missing=True)
    lines, _ = datasheet.spec_lines(config, listings, [], datasheet.run_names([folder]))
    assert f"| {datasheet.ABSENT} |" in [line for line in lines if "model SNDR" in line][0]
    assert "| binding | 2 | 0 | 1 | 0 |" in datasheet.summary_lines(config, listings)


def test_readme_block_is_replaced_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("intro\n")
    with pytest.raises(datasheet.DatasheetError, match="needs one"):
        datasheet.update_readme(readme, ["| new |"])
    readme.write_text(f"intro\n{datasheet.README_BEGIN}\n| old |\n{datasheet.README_END}\nrest\n")
    datasheet.update_readme(readme, ["| new |"])
    assert readme.read_text() == f"intro\n{datasheet.README_BEGIN}\n| new |\n{datasheet.README_END}\nrest\n"
