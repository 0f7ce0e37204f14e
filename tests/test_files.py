import threading
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import pytest

from efset import stop
from efset.files import replacing, write_text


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


def test_committed_results_end_lines_in_lf():
    folder = Path(__file__).resolve().parents[1] / "results"
    written = sorted(folder.glob("*.csv"))
    assert written, f"no CSV in {folder}"
    for path in written:
        assert b"\r" not in path.read_bytes(), f"{path} holds a carriage return"
