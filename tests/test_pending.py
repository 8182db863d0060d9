import pytest

from gileak import pending


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_reads_and_holds_no_unmet_gate():
    rows = pending.read("signoff/pending")
    pending.check(rows)
    assert rows


def test_unbuilt_gate_may_stand(tmp_path):
    rows = pending.read(_write(tmp_path, "own:part:kit-median   not built yet: no comparison\n"))
    pending.check(rows)


def test_unmet_gate_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="never stands"):
        pending.read(_write(tmp_path, "own:gate:kit-median   31 % against the 25 % bound\n"))


def test_left_out_cell_may_stand(tmp_path):
    rows = pending.read(_write(tmp_path, "own:cell:sky130_fd_sc_hd__dfrtp_1   kit median 31 %, left out\n"))
    pending.check(rows)


def test_repeated_key_fails_in_every_reader(tmp_path):
    with pytest.raises(pending.PendingError, match="own:a stands twice"):
        pending.read(_write(tmp_path, "own:a   one\nown:a   two\n"))


def test_a_byte_that_is_not_utf8_names_its_line(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"own:a   one\nown:b   caf\xe9\n")
    with pytest.raises(pending.PendingError, match=r"pending:2: not UTF-8 text"):
        pending.read(path)


@pytest.mark.parametrize("text", ["own:part:sweep\n", "no-colon   reason\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError, match="key and its reason"):
        pending.read(_write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "none")
