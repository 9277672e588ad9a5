import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post  # noqa: E402


def test_settings_reads_folder_supply_and_more(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_VIN", "0.65")
    assert post.settings("lock", "VIN") == (tmp_path, 1.08, 0.65)
    assert post.settings("ring") == (tmp_path, 1.08)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VIN"])
def test_settings_fail_when_one_is_missing(monkeypatch, tmp_path, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VIN", "0.7")
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit, match=missing):
        post.settings("lock", "VIN")


def test_settings_fail_on_a_garbled_number(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        post.settings("ring")
