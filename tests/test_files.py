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


# JSON RECORDS

def test_a_record_names_its_generator_first_and_reads_back(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(files.record_text("zitrim fold", {"cells": {"zt_inv_1": 1}, "bounds": [1, 2]}))
    assert path.read_text().splitlines()[0] == '{"generator": "zitrim fold",'
    assert files.read_json(path, "none") == {"generator": "zitrim fold", "bounds": [1, 2], "cells": {"zt_inv_1": 1}}


def test_a_missing_record_fails_with_the_callers_words(tmp_path):
    with pytest.raises(StepError, match="^there is no folding result$"):
        files.read_json(tmp_path / "none.json", "there is no folding result")


def test_a_cut_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(files.record_text("zitrim fold", {"cells": {}})[:20])
    with pytest.raises(StepError, match="is not a whole JSON record"):
        files.read_json(path, "none")
