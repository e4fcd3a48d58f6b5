import pytest

from datpipe import datasheet
from datpipe.waves import MeasureError

LIMITS = """
[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 300
unit = "ns"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
"""


def parameters(folder, leave_out=None):
    names = [name for name, _, _, _ in datasheet.PARAMETERS] + [f"gain{cell}" for cell in range(16)] + [f"pedestal{cell}" for cell in range(16)]
    lines = [f"{name} {0.5 if name.startswith('gain') else 1e-4}" for name in names if name != leave_out]
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    return folder / "parameters.txt"


def test_sources_by_netlist_and_by_row():
    assert datasheet.source("settling", "schematic") == "extracted array, schematic amplifier and reset switch"
    assert datasheet.source("write_tau", "configured") == "extracted layout"
    assert datasheet.source("logic_bench", "configured") == "controller RTL and model"


def test_figure_table_holds_worst_value_source_and_status(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nsettling,typical,160,ns,schematic\n"
                                         "settling,slow_hot,224,ns,schematic\nlogic_bench,typical,0,,configured\n")
    lines = datasheet.figure_table(tmp_path / "values.csv", tmp_path / "limits.toml").splitlines()
    assert lines[2] == "| settling | settle.settle_ns | ≤ 300 ns | 160 |  | 224 |  | extracted array, schematic amplifier and reset switch | met |"
    assert lines[3].endswith("| controller RTL and model | met |")


def test_parameter_table_scales_to_its_units(tmp_path):
    text = datasheet.parameter_table(parameters(tmp_path))
    assert "| read_tau | 0.0001 | ns |" in text
    assert "| slew | 0.1 | V/us |" in text
    assert "| pedestal0 to pedestal15 | 0.100 to 0.100 | mV |" in text


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.parameter_table(parameters(tmp_path, leave_out="read_tau"))


def test_missing_values_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(MeasureError):
        datasheet.figure_table(tmp_path / "values.csv", tmp_path / "limits.toml")


def test_printed_figure_of_a_command_bench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("flow: ran in 233 s\npower_slow_uw = 175\npower_typical_uw = 219.914\n")
    assert datasheet.printed(log, "power_typical_uw") == pytest.approx(219.914)
    with pytest.raises(MeasureError):
        datasheet.printed(log, "power_fast_uw")
    log.write_text("power_typical_uw = lots\n")
    with pytest.raises(MeasureError):
        datasheet.printed(log, "power_typical_uw")


def power_runs(folder, controller="37.3"):
    channel = folder / "datpipe" / "spec" / "channel" / "typical"
    flow = folder / "datpipe" / "spec" / "flow" / "typical"
    channel.mkdir(parents=True)
    flow.mkdir(parents=True)
    (channel / "post.log").write_text("read_error_mv = 0.09\npower_uw = 262.0\nbuffer_power_uw = 1.0\n")
    (flow / "command.log").write_text(f"controller_power_uw = {controller}\n")
    return folder


def test_power_table_adds_the_parts(tmp_path):
    lines = datasheet.power_table(power_runs(tmp_path)).splitlines()
    assert lines[2].startswith("| Analog supply | 262.0 | 273 |")
    assert lines[3].startswith("| Kit buffers on the controller's outputs | 1.0 | 2 |")
    assert lines[4].startswith("| Pointer controller | 37.3 | 25 |")
    assert lines[5] == "| Whole channel | 300.3 | 300 | sum of the above |"


def test_power_table_fails_without_a_part(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.power_table(power_runs(tmp_path, controller="lots"))
    (tmp_path / "datpipe" / "spec" / "flow" / "typical" / "command.log").unlink()
    with pytest.raises(MeasureError):
        datasheet.power_table(tmp_path)
