import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("converged", Path(__file__).parent.parent / "benches" / "converged.py")
converged = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converged)

CASES = Path(__file__).parent / "cases"


def run_on(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return converged.main()


def test_each_fallback_counted_once():
    assert converged.fallbacks((CASES / "log_fallback.txt").read_text()) == 2


def test_gmin_stepping_alone_is_no_fallback():
    assert converged.fallbacks((CASES / "log_clean.txt").read_text()) == 0


def test_fallback_fails_the_run(tmp_path, monkeypatch, capsys):
    assert run_on(tmp_path, monkeypatch, (CASES / "log_fallback.txt").read_text()) == 1
    assert "2 operating points" in capsys.readouterr().err


def test_clean_log_prints_zero(tmp_path, monkeypatch, capsys):
    assert run_on(tmp_path, monkeypatch, (CASES / "log_clean.txt").read_text()) == 0
    assert capsys.readouterr().out.strip() == "op_fallbacks = 0"


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converged.main() == 1


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert converged.main() == 1
