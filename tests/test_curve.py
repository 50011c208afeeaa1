from pathlib import Path

from terpico import curve

CASES = Path(__file__).parent / "cases"


def test_curve_prints_both_ranges(capsys):
    assert curve.main([str(CASES / "curve_good")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["0", "252.177", "2.177", "124.813", "-0.187"]
    assert lines[-1].split() == ["70", "251.577", "1.577", "126.116", "1.116"]


def test_short_row_fails(capsys):
    assert curve.main([str(CASES / "curve_garbled")]) == 1
    assert "2 fields" in capsys.readouterr().err


def test_missing_curve_fails(tmp_path, capsys):
    assert curve.main([str(tmp_path)]) == 1
    assert "0 vref_curve.csv" in capsys.readouterr().err
