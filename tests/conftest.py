import sys

import pytest

from zitrim.cli import main

import ratio_bench


@pytest.fixture(scope="session")
def template(tmp_path_factory):
    """A template written by the template step from the kit's GDS."""
    build = tmp_path_factory.mktemp("build")
    assert main(["--build", str(build), "template"]) == 0
    return build / "template.toml"


@pytest.fixture
def fake_ngspice_script(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that runs the given Python script instead."""
    def install(script):
        binary = tmp_path / "bin" / "ngspice"
        binary.parent.mkdir(exist_ok=True)
        binary.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
        binary.chmod(0o755)
        monkeypatch.setenv("PATH", f"{binary.parent}:/usr/bin:/bin")
    return install


# SIZING OF THE COMMITTED CELLS

@pytest.fixture(scope="module")
def setup():
    """The setting of zitrim size on the committed template and models."""
    return ratio_bench.sizing()


@pytest.fixture(scope="module")
def chosen(setup):
    """Algorithm 1's candidate of a cell by name, each cell sized once."""
    return ratio_bench.chooser(setup)
