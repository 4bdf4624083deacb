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


def cap_script(w, l):
    body = (f"load probe\nbox values 0 0 0 0\nmagic::gencell sg13g2::cap_cmim c1 w {w} l {l}\n"
            f"select top cell\nsave probe\ngds write probe.gds\nputs \"{magic.DONE_MARK} probe\"")
    return script(body)


@pytest.mark.parametrize("w, l, complaint", [
    (1.995, 5.0, "Capacitor width must be >= 2.00"),
    (5.0, 1.995, "Capacitor length must be >= 2.00"),
    (30.005, 5.0, "Capacitor width must be <= 30.0"),
    (5.0, 30.005, "Capacitor length must be <= 30.0"),
])
def test_kit_generator_complaint_fails(w, l, complaint, tmp_path):
    with pytest.raises(magic.MagicError, match=complaint.replace(".", r"\.")):
        magic.run("probe", cap_script(w, l), tmp_path)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0)])
def test_kit_generator_limits_pass(w, l, tmp_path):
    assert magic.run("probe", cap_script(w, l), tmp_path).stat().st_size > 0


@pytest.mark.parametrize("cell", ["bad name", "1probe", "a/b", "", None])
def test_bad_cell_name_writes_nothing(cell, tmp_path):
    with pytest.raises(magic.MagicError, match="not a usable cell name"):
        magic.run(cell, script(""), tmp_path)
    assert list(tmp_path.iterdir()) == []
