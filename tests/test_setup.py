import ast
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import schwerpunkt
from schwerpunkt.build import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# import name and distribution of every package that the project may import
DISTRIBUTIONS = {"klayout": "klayout", "numpy": "numpy"}


def run(arguments: list, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def one_error_line(text: str) -> str:
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    assert lines[0].startswith("schwerpunkt: ")
    return lines[0]


# packaging

def imported_packages() -> set:
    names = set()
    for path in (ROOT / "schwerpunkt").rglob("*.py"):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                names.add(node.module.split(".")[0])
    return names - set(sys.stdlib_module_names) - {"schwerpunkt"}


def test_every_imported_package_is_a_dependency():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    declared = {re.match(r"[\w.-]+", entry).group() for entry in project["dependencies"]}
    imported = imported_packages()
    assert {"klayout", "numpy"} <= imported
    unknown = imported - set(DISTRIBUTIONS)
    assert not unknown, f"no distribution known for {sorted(unknown)}"
    assert {DISTRIBUTIONS[name] for name in imported} <= declared


def test_version_is_kept_in_the_package():
    pyproject = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert "version" not in pyproject["project"]
    assert "version" in pyproject["project"]["dynamic"]
    assert pyproject["tool"]["setuptools"]["dynamic"]["version"] == {"attr": "schwerpunkt.__version__"}
    assert schwerpunkt.__version__.count(".") == 2


def test_version_option(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert capsys.readouterr().out == f"schwerpunkt {schwerpunkt.__version__}\n"


def test_version_from_the_module_and_the_script():
    result = run([sys.executable, "-m", "schwerpunkt", "--version"])
    assert (result.returncode, result.stdout) == (0, f"schwerpunkt {schwerpunkt.__version__}\n")

    script = Path(sys.executable).parent / "schwerpunkt"
    assert script.is_file(), f"{script} is missing, so the project is not installed beside {sys.executable}"
    result = run([str(script), "--version"])
    assert (result.returncode, result.stdout) == (0, f"schwerpunkt {schwerpunkt.__version__}\n")


# output folder

def test_out_that_is_a_file_is_refused(tmp_path, capsys):
    out = tmp_path / "build"
    out.write_text("")
    assert main(["--spec", str(CASES / "spec_small.toml"), "--out", str(out)]) == 1
    assert one_error_line(capsys.readouterr().err) == f"schwerpunkt: output folder {out} is a file"


def test_out_below_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    out = tmp_path / "plain/build"
    assert main(["--spec", str(CASES / "spec_small.toml"), "--out", str(out)]) == 1
    assert "cannot be created" in one_error_line(capsys.readouterr().err)


def test_out_that_cannot_be_created_is_refused(tmp_path, capsys, monkeypatch):
    def refuse(*arguments, **options):
        raise PermissionError(13, "Permission denied", str(tmp_path / "build"))

    monkeypatch.setattr(Path, "mkdir", refuse)
    assert main(["--spec", str(CASES / "spec_small.toml"), "--out", str(tmp_path / "build")]) == 1
    assert "Permission denied" in one_error_line(capsys.readouterr().err)


@pytest.mark.parametrize("blocked", ["views", "gds/psd_chain.gds"])
def test_view_that_cannot_be_written_is_refused(tmp_path, capsys, blocked):
    # a file where a folder belongs, and a folder where the GDS belongs
    out = tmp_path / "build"
    (out / blocked).parent.mkdir(parents=True)
    if blocked == "views":
        (out / blocked).write_text("")
    else:
        (out / blocked).mkdir()
    assert main(["--spec", str(CASES / "spec_small.toml"), "--out", str(out)]) == 1
    assert "cannot be written" in one_error_line(capsys.readouterr().err)


# kit

def pytest_in_a_subprocess(env: dict) -> subprocess.CompletedProcess:
    return run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                "tests/test_spec.py::test_default_is_valid"], env=env)


@pytest.mark.parametrize("pdk_root", [None, "empty"])
def test_pytest_stops_without_the_kit(tmp_path, pdk_root):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    if pdk_root == "empty":
        env["PDK_ROOT"] = str(tmp_path)
    result = pytest_in_a_subprocess(env)
    output = result.stdout + result.stderr
    assert result.returncode == pytest.ExitCode.USAGE_ERROR, output
    assert "set PDK_ROOT" in output
    assert "passed" not in output


def test_pytest_runs_with_the_kit():
    result = pytest_in_a_subprocess(dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 passed" in result.stdout


# make

def test_every_target_is_kept():
    result = run(["make", "-n", "PYTHON=python3", "build", "views", "data", "report", "opcheck", "test", "signoff",
                  "clean"])
    assert result.returncode == 0, result.stderr
    assert "python3 -m venv" not in result.stdout
    assert "-m schwerpunkt.characterise --out data --workers" in result.stdout
    assert "--runs build/characterise" in result.stdout
    assert "--runs build/opcheck" in result.stdout
    assert "signoff run signoff/psd.toml" in result.stdout
