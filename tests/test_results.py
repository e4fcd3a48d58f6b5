import pytest

from datpipe.results import table
from datpipe.waves import MeasureError

LIMITS = """
[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 300
unit = "ns"

[[spec]]
name = "stability"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"
"""


def write(folder, records):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in records))
    return folder / "values.csv", folder / "limits.toml"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_corner_in_both_orders(tmp_path, order):
    records = [("settling", "typical", 180), ("settling", "typical", 250), ("stability", "slow_hot", 75), ("stability", "slow_hot", 61)]
    text = table(*write(tmp_path, records[::order]))
    assert "| settling | settle.settle_ns | ≤ 300 ns | 250 |" in text
    assert "| stability | stability.phase_margin_deg | ≥ 60 deg |  |  | 61 |  | schematic | met |" in text


def test_missed_row_and_unmeasured_row(tmp_path):
    text = table(*write(tmp_path, [("settling", "slow_hot", 343)]))
    assert "| settling | settle.settle_ns | ≤ 300 ns |  |  | 343 |  | schematic | missed |" in text
    assert "| stability | stability.phase_margin_deg | ≥ 60 deg |  |  |  |  |  | not measured |" in text


def test_other_corners_and_sources(tmp_path):
    values, limits = write(tmp_path, [("settling", "sf", 120), ("settling", "fs", 140)])
    values.write_text(values.read_text() + "settling,fs,130,u,extracted\n")
    text = table(values, limits, ("sf", "fs"))
    assert "| settling | settle.settle_ns | ≤ 300 ns | 120 | 140 | extracted, schematic | met |" in text


def test_missing_or_garbled_input_fails(tmp_path):
    values, limits = write(tmp_path, [("settling", "typical", "abc")])
    with pytest.raises(MeasureError):
        table(values, limits)
    with pytest.raises(MeasureError):
        table(tmp_path / "none.csv", limits)
    values.write_text("row,where,value,unit,netlist\nsettling,typical,120,ns,\n")
    with pytest.raises(MeasureError):
        table(values, limits)


def test_rows_of_two_files_in_order(tmp_path):
    values, limits = write(tmp_path, [("settling", "typical", 180), ("memory", "slow_hot", 0.3)])
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "memory"\nfigure = "memory.memory_mv"\nmax = 0.1\nunit = "mV"\n')
    lines = table(values, [limits, own]).splitlines()
    assert lines[2].startswith("| settling |")
    assert lines[4] == "| memory | memory.memory_mv | ≤ 0.1 mV |  |  | 0.3 |  | schematic | missed |"
    with pytest.raises(MeasureError):
        table(values, [limits, tmp_path / "none.toml"])
