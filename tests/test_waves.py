import numpy as np
import pytest

from datpipe.waves import MeasureError, falling_edges, read, rising_edges, value_at

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_read_columns():
    table = read(CASES / "waves_ok.txt")
    assert list(table) == ["time", "v(vout)"]
    assert table["v(vout)"][2] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["waves_missing.txt", "waves_garbled.txt", "waves_short_row.txt", "waves_empty.txt"])
def test_bad_file_fails(name):
    with pytest.raises(MeasureError):
        read(CASES / name)


def test_edges_and_their_direction():
    time = np.linspace(0, 10, 1001)
    square = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert rising_edges(time, square, 0.5) == pytest.approx([2.0], abs=0.011)
    assert falling_edges(time, square, 0.5) == pytest.approx([6.0], abs=0.011)


def test_value_outside_record_fails():
    with pytest.raises(MeasureError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_command_line(monkeypatch, capsys):
    from datpipe.waves import command

    monkeypatch.setattr("sys.argv", ["bench", "--stimulus"])
    command("bench", None, lambda: "v1 a 0 1\n")
    assert capsys.readouterr().out == "v1 a 0 1\n"
    monkeypatch.setattr("sys.argv", ["bench", "--other"])
    with pytest.raises(SystemExit):
        command("bench", lambda: None, lambda: "")

    def broken():
        raise MeasureError("no record")

    monkeypatch.setattr("sys.argv", ["bench"])
    with pytest.raises(SystemExit, match="bench: no record"):
        command("bench", broken)
