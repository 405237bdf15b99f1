import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_cases", Path(__file__).parents[1] / "benches" / "logic_cases.py")
logic_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_cases)


@pytest.mark.parametrize("record", [None, "wrdata_text.txt", "wrdata_two_vectors.txt"])
def test_a_missing_or_garbled_record_fails_with_no_figures(tmp_path, monkeypatch, capsys, record):
    if record:
        (tmp_path / "logic.txt").write_text((Path(__file__).parent / "cases" / record).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert logic_cases.main() == 1
    assert " = " not in capsys.readouterr().out


def test_every_case_feeds_a_figure_of_its_own_group():
    figures = {case[-1] for case in logic_cases.CASES}
    assert figures == {"overflow_errors", "busy_errors", "orphan_errors", "late_stop_errors"}
