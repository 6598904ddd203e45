import pytest

from tools import results_table

CASE = "tests/cases/results_table"


def run(capsys, *extra):
    results_table.main([f"{CASE}/values.csv", "--config", f"{CASE}/config.toml",
                        "--pending", f"{CASE}/pending", "--run", "the demo run", *extra])
    return capsys.readouterr().out


def test_rows_sources_and_status(capsys, monkeypatch):
    monkeypatch.chdir(results_table.Path(__file__).resolve().parent.parent)
    out = run(capsys)
    assert "| line | at most 10 % | 5.5 | 12 |  | core extracted, the rest schematic | missed, pending |" in out
    assert "| spread | 0.38 to 0.62 | 0.5 to 0.7 (1 of 2 in band) |  |  |" in out


def test_unknown_row_is_an_error(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(results_table.Path(__file__).resolve().parent.parent)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nghost,tt,1,,schematic\n")
    with pytest.raises(SystemExit):
        results_table.main([str(values), "--config", f"{CASE}/config.toml",
                            "--pending", f"{CASE}/pending", "--run", "x"])
