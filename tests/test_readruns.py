# ----------------------------------------------------------------------------
# test_readruns.py   read-port design runs, failures only
# ----------------------------------------------------------------------------
import re

import pytest

from temsa import readruns
from temsa.record import RecordError, record_path


def test_unknown_kit(tmp_path, capsys):
    assert readruns.main(["--kit", "nokit", "--folder", str(tmp_path / "runs")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_record_without_swing_fails(monkeypatch, tmp_path):
    text = re.sub(r"^detector_swing\s*=.*\n", "", record_path("sky130").read_text(), flags=re.M)
    unsized = tmp_path / "sky130.toml"
    unsized.write_text(text)
    monkeypatch.setattr("temsa.record.record_path", lambda kit: unsized)
    with pytest.raises(RecordError, match="no detector_swing"):
        readruns.design_runs("sky130", tmp_path / "runs")
