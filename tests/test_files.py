import pytest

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
