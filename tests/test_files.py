import pytest

from zitrim import files, liberty, verilog
from zitrim.errors import StepError


def test_a_failed_write_leaves_no_file(tmp_path, monkeypatch):
    target = tmp_path / "lib" / "zitrim_tt_0p30V_25C.lib"

    def refuse(source, destination):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(StepError, match="cannot write .*zitrim_tt_0p30V_25C.lib: No space left"):
        files.write_whole(target, "library (x) {\n}\n")
    assert list((tmp_path / "lib").iterdir()) == []


def test_libraries_and_models_are_written_whole():
    assert liberty.write is files.write_whole
    assert verilog.write is files.write_whole
