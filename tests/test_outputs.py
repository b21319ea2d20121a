import os

import pytest

from allpin import outputs


def failing_on(monkeypatch, call):
    """Makes os.replace in allpin.outputs raise on the given call and pass on every other."""
    real, calls = os.replace, []

    def replace(source, target):
        calls.append(target)
        if len(calls) == call:
            raise OSError("disk full")
        return real(source, target)

    monkeypatch.setattr(outputs.os, "replace", replace)
    return calls


def leftovers(*folders):
    return sorted(path.name for folder in folders for path in folder.iterdir() if path.name.startswith("."))


def test_all_targets_are_written_in_order(tmp_path):
    old = tmp_path / "a" / "one.json"
    old.parent.mkdir()
    old.write_text("old\n")
    texts = {old: "one\n", str(tmp_path / "b" / "c" / "two.md"): "two\n", tmp_path / "three.csv": "three\n"}
    written = outputs.write_together(texts)
    assert written == [old, tmp_path / "b" / "c" / "two.md", tmp_path / "three.csv"]
    assert [path.read_text() for path in written] == ["one\n", "two\n", "three\n"]
    assert leftovers(tmp_path, tmp_path / "a", tmp_path / "b" / "c") == []


def test_modes_follow_the_target_or_the_umask(tmp_path):
    kept = tmp_path / "kept.txt"
    kept.write_text("old\n")
    kept.chmod(0o640)
    mask = os.umask(0o022)
    try:
        outputs.write_together({kept: "new\n", tmp_path / "new.txt": "new\n"})
    finally:
        os.umask(mask)
    assert kept.stat().st_mode & 0o777 == 0o640
    assert (tmp_path / "new.txt").stat().st_mode & 0o777 == 0o644


@pytest.mark.parametrize("call", [1, 2, 3])
def test_failed_rename_changes_no_target(tmp_path, monkeypatch, call):
    first, second = tmp_path / "out", tmp_path / "sizing"
    first.mkdir()
    second.mkdir()
    targets = [first / "trim.json", first / "trim-study.md", second / "sizing.json"]
    for target in targets:
        target.write_text(f"old {target.name}\n")
    new = first / "new.txt"
    calls = failing_on(monkeypatch, call)
    with pytest.raises(OSError, match="disk full"):
        outputs.write_together({new: "new\n", **{target: "changed\n" for target in targets}})
    assert len(calls) >= call
    assert [target.read_text() for target in targets] == [f"old {target.name}\n" for target in targets]
    assert not new.exists()
    assert leftovers(first, second) == []


def test_folder_that_cannot_be_made_changes_no_target(tmp_path):
    target = tmp_path / "trim.json"
    target.write_text("old\n")
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder\n")
    with pytest.raises(OSError):
        outputs.write_together({target: "new\n", blocker / "sizing" / "sizing.json": "new\n"})
    assert target.read_text() == "old\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker", "trim.json"]
