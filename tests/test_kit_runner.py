"""checks/kit.py's deck runner: a hung or crashed KLayout run is run once
more, and a second failure is an error (never a pass)."""
import pytest

from ebcml import tech
from ebcml.checks import kit


def test_hung_deck_is_killed_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tech, "KIT_DECK_TIMEOUT_S", 1)
    with pytest.raises(kit.ToolHung, match="no end after 1 s"):
        kit._run_deck(["sleep", "30"], tmp_path / "run", "planted hang", "*.lyrdb")
    assert capsys.readouterr().out.count("attempt") == 2   # tried twice


def test_crashed_deck_fails(tmp_path):
    with pytest.raises(kit.ToolHung, match="exit 11"):
        kit._run_deck(["sh", "-c", "exit 11"], tmp_path / "run", "planted crash",
                      "*.lyrdb")


def test_deck_with_result_passes(tmp_path):
    run = tmp_path / "run"
    assert kit._run_deck(["sh", "-c", f"touch {run}/x_full.lyrdb"], run, "ok",
                         "*_full.lyrdb") == run


def test_crash_then_success_is_retried(tmp_path):
    """First attempt crashes (no result), the second writes it."""
    run, flag = tmp_path / "run", tmp_path / "crashed_once"
    script = (f"if [ -e {flag} ]; then touch {run}/x_full.lyrdb; "
              f"else touch {flag}; exit 11; fi")
    assert kit._run_deck(["sh", "-c", script], run, "flaky", "*_full.lyrdb") == run
