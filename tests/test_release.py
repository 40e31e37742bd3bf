import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import release  # noqa: E402

RECORD = 'command = "signoff run --release signoff/top.toml"\ncommit = "0a1b2c3"\nverdict = "SIGNOFF PASS"\nwall_s = 612\n'


def write(root, text):
    path = root / "build" / "signoff" / "top" / "record.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_record_names_its_run_and_commit(tmp_path):
    write(tmp_path, RECORD)
    record = release.read_record("top", tmp_path)
    assert release.describe(record) == "`signoff run --release signoff/top.toml` on 0a1b2c3"
    assert record["wall_s"] == 612


def test_missing_record_fails(tmp_path):
    with pytest.raises(release.RecordError, match="record.toml is missing"):
        release.read_record("top", tmp_path)


@pytest.mark.parametrize("text, complaint", [
    (RECORD.replace('commit = "0a1b2c3"\n', ""), "no commit"),
    (RECORD.replace("wall_s = 612", 'wall_s = "ten minutes"'), "no wall_s"),
    (RECORD.replace("SIGNOFF PASS", "Traceback"), "is not a verdict"),
    (RECORD.replace(" = ", " "), "record.toml"),
])
def test_garbled_record_fails(tmp_path, text, complaint):
    write(tmp_path, text)
    with pytest.raises(release.RecordError, match=complaint):
        release.read_record("top", tmp_path)


def test_usage_is_refused():
    assert release.main(["release.py", "ldo.toml"]) == 2


def test_open_takes_one_configuration():
    assert release.main(["release.py", "--open"]) == 2
    assert release.main(["release.py", "--open", "ldo.toml"]) == 2
