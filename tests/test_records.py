import pytest

from hagstone import post
from hagstone.records import RecordError, read_codes, read_column


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_last_column_is_read(tmp_path):
    path = write(tmp_path, "samples.txt", " 0 0.25 \n 1e-9 -0.5\n\n 2e-9 1e-3\n")
    assert read_column(path) == [0.25, -0.5, 1e-3]


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        read_column(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    with pytest.raises(RecordError, match="empty"):
        read_column(write(tmp_path, "samples.txt", "\n\n"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(RecordError, match=":2: not a number"):
        read_column(write(tmp_path, "samples.txt", "0 1.0\n1e-9 1.0e\n"))


def test_nan_fails(tmp_path):
    with pytest.raises(RecordError, match="not finite"):
        read_column(write(tmp_path, "samples.txt", "0 nan\n"))


def test_short_record_fails(tmp_path):
    with pytest.raises(RecordError, match="2 samples, expected 128"):
        read_column(write(tmp_path, "samples.txt", "1\n2\n"), 128)


@pytest.mark.parametrize("text", ["0 32\n", "0 -1\n", "0 3.5\n"])
def test_impossible_codes_fail(tmp_path, text):
    with pytest.raises(RecordError, match="5-bit code"):
        read_codes(write(tmp_path, "codes.txt", text))


def test_ramp_figures(tmp_path):
    write(tmp_path, "codes.txt", "".join(f"{code}\n" for code in [0, 1, 1, 2, 4, 3, 5]))
    assert post.run("ramp", tmp_path) == {"codes_seen": 6, "backsteps": 1}


def test_post_fails_on_a_missing_record(tmp_path, capsys):
    assert post.main(["post", "sfdr", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_post_fails_on_an_unknown_kind(tmp_path):
    write(tmp_path, "codes.txt", "1\n")
    assert post.main(["post", "noise", str(tmp_path)]) == 1


def test_post_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "ramp"]) == 2
