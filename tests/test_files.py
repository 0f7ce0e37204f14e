import threading
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import pytest

from efset import stop
from efset.files import keep, replacing, scratch, write_text


def test_failed_write_keeps_the_earlier_file(tmp_path):
    path = tmp_path / "out.csv"
    path.write_text("earlier\n")
    with pytest.raises(ZeroDivisionError):
        with replacing(path) as handle:
            handle.write("half a")
            1 / 0
    assert path.read_text() == "earlier\n"
    assert [p.name for p in tmp_path.iterdir()] == ["out.csv"]


def test_complete_write_replaces_and_makes_the_folder(tmp_path):
    path = tmp_path / "new" / "out.csv"
    write_text(path, "first\n")
    write_text(path, "second\n")
    assert path.read_text() == "second\n"
    assert [p.name for p in path.parent.iterdir()] == ["out.csv"]


def test_open_temporary_is_registered_until_renamed_or_removed(tmp_path):
    path = tmp_path / "out.csv"
    with replacing(path) as handle:
        [temporary] = [p for p in tmp_path.iterdir()]
        assert temporary.name.endswith(".tmp") and temporary in stop._temporaries
        handle.write("row\n")
    assert temporary not in stop._temporaries and path.read_text() == "row\n"
    with pytest.raises(ValueError):
        with replacing(path) as handle:
            [temporary] = [p for p in tmp_path.iterdir() if p.name != "out.csv"]
            raise ValueError
    assert temporary not in stop._temporaries and not temporary.exists()


def test_threads_writing_one_target_do_not_share_a_temporary(tmp_path):
    path = tmp_path / "out.csv"
    inside = threading.Barrier(2)

    def write(text):
        with replacing(path) as handle:
            handle.write(text)
            inside.wait(timeout=30)

    with ThreadPoolExecutor(2) as pool:
        list(pool.map(write, ["first\n", "second\n"]))
    assert path.read_text() in ("first\n", "second\n")
    assert [p.name for p in tmp_path.iterdir()] == ["out.csv"]


def test_scratch_is_registered_until_left_and_then_removed_with_its_files(tmp_path):
    with scratch(tmp_path / "slot", "run") as folder:
        assert folder.parent == tmp_path / "slot" and folder.name.startswith(".run.") and folder.name.endswith(".tmp")
        assert folder in stop._temporaries
        with stop.open_temporary(folder / "run.out") as handle:
            handle.write("half")
        (folder / "run.raw").write_text("half")
    assert not folder.exists() and list((tmp_path / "slot").iterdir()) == []
    assert folder not in stop._temporaries and folder / "run.out" not in stop._temporaries


def test_scratch_is_removed_on_an_error(tmp_path):
    with pytest.raises(ZeroDivisionError):
        with scratch(tmp_path, "run") as folder:
            (folder / "run.raw").write_text("half")
            1 / 0
    assert list(tmp_path.iterdir()) == [] and folder not in stop._temporaries


def test_two_scratch_folders_of_one_name_are_apart(tmp_path):
    with scratch(tmp_path, "run") as first, scratch(tmp_path, "run") as second:
        assert first != second


def test_keep_moves_files_over_earlier_ones_and_leaves_the_rest(tmp_path):
    slot = tmp_path / "slot"
    write_text(slot / "run.raw", "earlier")
    write_text(slot / "other.raw", "other")
    with scratch(slot, "run") as folder:
        with stop.open_temporary(folder / "run.out") as handle:
            handle.write("whole")
        (folder / "run.raw").write_text("later")
        keep([folder / "run.out", folder / "run.raw"], slot)
        assert list(folder.iterdir()) == [] and folder / "run.out" not in stop._temporaries
    assert sorted(path.name for path in slot.iterdir()) == ["other.raw", "run.out", "run.raw"]
    assert [(slot / name).read_text() for name in ("other.raw", "run.out", "run.raw")] == ["other", "whole", "later"]


def test_keep_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        keep([tmp_path / "absent.out"], tmp_path / "slot")


def test_committed_results_end_lines_in_lf():
    folder = Path(__file__).resolve().parents[1] / "results"
    written = sorted(folder.glob("*.csv"))
    assert written, f"no CSV in {folder}"
    for path in written:
        assert b"\r" not in path.read_bytes(), f"{path} holds a carriage return"
