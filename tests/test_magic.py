import pytest

from leamatch import magic


def script(body, cell="probe"):
    return "drc off\nif {[catch {\n" + body + "\n} err]} {\n    puts \"" + magic.ERROR_MARK + \
        " $err\"\n}\nquit -noprompt\n"


def test_good_cell(tmp_path):
    body = (f"load probe\nbox values 0 0 2um 2um\npaint m5\nsave probe\ngds write probe.gds\n"
            f"puts \"{magic.DONE_MARK} probe\"")
    gds = magic.run("probe", script(body), tmp_path)
    assert gds == tmp_path / "gds" / "probe.gds" and gds.stat().st_size > 0


def test_tcl_error_fails_with_magics_message(tmp_path):
    with pytest.raises(magic.MagicError, match="no_such_command"):
        magic.run("probe", script("load probe\nno_such_command 1 2"), tmp_path)
    assert not (tmp_path / "gds").exists()


def test_missing_output_fails(tmp_path):
    body = f"load probe\nbox values 0 0 2um 2um\npaint m5\nputs \"{magic.DONE_MARK} probe\""
    with pytest.raises(magic.MagicError, match="no GDS"):
        magic.run("probe", script(body), tmp_path)


def test_no_done_mark_fails(tmp_path):
    body = "load probe\nbox values 0 0 2um 2um\npaint m5\nsave probe\ngds write probe.gds"
    with pytest.raises(magic.MagicError, match="Magic failed"):
        magic.run("probe", script(body), tmp_path)


def test_garbled_output_fails(tmp_path):
    body = (f"set out [open probe.gds w]\nputs $out garbage\nclose $out\n"
            f"puts \"{magic.DONE_MARK} probe\"")
    with pytest.raises(magic.MagicError, match="cannot be read|no cell"):
        magic.run("probe", script(body), tmp_path)
    assert not (tmp_path / "gds").exists()


def test_wrong_cell_in_output_fails(tmp_path):
    body = (f"load other\nbox values 0 0 2um 2um\npaint m5\nsave other\ngds write probe.gds\n"
            f"puts \"{magic.DONE_MARK} probe\"")
    with pytest.raises(magic.MagicError, match="no cell probe"):
        magic.run("probe", script(body), tmp_path)


def test_magic_missing(tmp_path):
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run("probe", script(""), tmp_path, magic="no-such-magic")


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.run("probe", script(""), tmp_path)
