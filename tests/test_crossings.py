import pytest

from datpipe import crossings
from datpipe.waves import MeasureError


def run_folder(build, folder, records, log="row stability, met on the schematic\n"):
    spec = build / "crossings" / folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in records))
    (build / f"crossings.{folder}.log").write_text(log)


def test_record_holds_worst_values_of_the_benches_run(tmp_path):
    run_folder(tmp_path, "blocks", [("stability", "sf", 71.5), ("stability", "sf", 64.0), ("settling", "tt_bcs", 312)])
    run_folder(tmp_path, "matching", [("gain_spread", "slow_hot sample 3", 0.41), ("gain_spread", "slow_hot sample 1", 0.2)],
               "matching slow_hot mismatch: gain_spread_pct=0.2..0.41\nnoise of the run\nrow gain_spread, missed on the schematic\n")
    text = crossings.record(tmp_path)
    assert "   * - stability\n     - stability.phase_margin_deg\n     - ≥ 60 deg\n     -  \n     -  \n     - 64\n" in text
    assert "     - 312\n     - schematic\n     - missed" in text
    assert "     - 0.41\n     -  \n     - schematic\n     - missed" in text
    assert "flow_route" not in text
    assert "   matching slow_hot mismatch: gain_spread_pct=0.2..0.41\n   row gain_spread, missed on the schematic" in text
    assert "noise of the run" not in text


def test_missing_log_or_values_fails(tmp_path):
    run_folder(tmp_path, "blocks", [("stability", "sf", 71.5)])
    run_folder(tmp_path, "matching", [("gain_spread", "slow_hot sample 1", 0.2)], "no verdict here\n")
    with pytest.raises(MeasureError):
        crossings.record(tmp_path)
    (tmp_path / "crossings.matching.log").write_text("row gain_spread, met on the schematic\n")
    (tmp_path / "crossings" / "matching" / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError):
        crossings.record(tmp_path)


def test_run_not_made_is_said(tmp_path):
    run_folder(tmp_path, "blocks", [("stability", "sf", 71.5)])
    text = crossings.record(tmp_path)
    assert "Matching samples\n----------------\n\nNot run: there are no results of ``signoff sim" in text
