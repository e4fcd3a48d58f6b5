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


def power_runs(folder, controller="37.3", analog="262.0"):
    channel = folder / "datpipe" / "spec" / "channel" / "typical"
    flow = folder / "datpipe" / "spec" / "flow" / "typical"
    channel.mkdir(parents=True, exist_ok=True)
    flow.mkdir(parents=True, exist_ok=True)
    (channel / "post.log").write_text(f"read_error_mv = 0.09\npower_uw = {analog}\nbuffer_power_uw = 1.0\n")
    (flow / "command.log").write_text(f"controller_power_uw = {controller}\n")
    return folder


def test_power_table_adds_the_parts(tmp_path):
    lines = datasheet.power_table(datasheet.power_parts(power_runs(tmp_path))).splitlines()
    assert lines[2].startswith("| Analog supply | 262.0 | 273 |")
    assert lines[3].startswith("| Kit buffers on the controller's outputs | 1.0 | 2 |")
    assert lines[4].startswith("| Pointer controller | 37.3 | 25 |")
    assert lines[5] == "| Whole channel | 300.3 | 300 | sum of the above |"


@pytest.mark.parametrize("log", ["flow/typical/command.log", "channel/typical/post.log"])
def test_power_fails_without_a_part(tmp_path, log):
    with pytest.raises(MeasureError):
        datasheet.power_parts(power_runs(tmp_path, controller="lots"))
    datasheet.power_parts(power_runs(tmp_path))
    (tmp_path / "datpipe" / "spec" / log).unlink()
    with pytest.raises(MeasureError):
        datasheet.power_parts(tmp_path)


def test_power_status_names_the_part_over_its_row(tmp_path):
    text = datasheet.power_status(datasheet.power_parts(power_runs(tmp_path)))
    assert text == ("The power row is missed for the whole channel, 300.3 uW with reads back to back, because the "
                    "controller draws 37.3 uW against its 25 uW row. The analog supply alone, 262.0 uW, meets its "
                    "own 273 uW row.")


def test_power_status_met_only_when_the_whole_channel_is_within_300_uw(tmp_path):
    assert datasheet.power_status(datasheet.power_parts(power_runs(tmp_path, controller="18.5"))).startswith(
        "The power row is met for the whole channel, 281.5 uW with reads back to back. The analog supply alone, 262.0 uW, meets")
    text = datasheet.power_status(datasheet.power_parts(power_runs(tmp_path, controller="12.0", analog="280.0")))
    assert text == ("The power row is met for the whole channel, 293.0 uW with reads back to back. The analog supply "
                    "alone, 280.0 uW, misses its own 273 uW row.")
    text = datasheet.power_status(datasheet.power_parts(power_runs(tmp_path, controller="12.0", analog="290.0")))
    assert text.startswith("The power row is missed for the whole channel, 303.0 uW with reads back to back, because the "
                           "analog supply draws 290.0 uW against its 273 uW row.")
