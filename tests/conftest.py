import pytest

from zitrim.cli import main


@pytest.fixture(scope="session")
def template(tmp_path_factory):
    """A template written by the template step from the kit's GDS."""
    build = tmp_path_factory.mktemp("build")
    assert main(["--build", str(build), "template"]) == 0
    return build / "template.toml"
