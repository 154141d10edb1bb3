import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("table", Path(__file__).with_name("table.py"))
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def write_runs(folder, fall):
    for run, rows in {"trip": [("trip_fall", fall), ("trip_rise", 2.81), ("hysteresis", 110.0)],
                      "step": [("assert_delay", 4.0)], "supply": [("iq", 3.5)]}.items():
        path = folder / run / "spec"
        path.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"] + [f"{row},ss_rclow_m40,{value},x,schematic" for row, value in rows]
        (path / "values.csv").write_text("\n".join(lines) + "\n")


def test_rows_within_their_limits(tmp_path, capsys):
    write_runs(tmp_path, 2.60)
    assert table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "- trip_fall, hysteresis, iq, assert_delay" in out and "missed" not in out


def test_a_trip_just_past_its_limit_is_missed(tmp_path, capsys):
    write_runs(tmp_path, 2.5999)
    table.main([str(tmp_path)])
    assert "missed: trip_fall at ss_rclow_m40: 2.5999" in capsys.readouterr().out


def test_missing_runs_fail(tmp_path, capsys):
    assert table.main([str(tmp_path / "none")]) == 1
    assert "can't read" in capsys.readouterr().err
