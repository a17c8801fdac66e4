import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "own_folder"
WRITE = ["sh", "-c", 'mkdir -p "$(dirname "$1")" && echo written > "$1"', "write"]


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    shutil.copy(WRAPPER, root / "benches" / "own_folder")
    (root / "build" / "signoff" / "run").mkdir(parents=True)
    (root / "rtl").mkdir()
    (root / "rtl" / "kept.sv").write_text("module kept; endmodule\n")
    return root


def tree(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*"))


def confined(root, command, run="build/signoff/run", cwd=None, wrapper=True):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if run is not None:
        env["SIGNOFF_DIR"] = str(run)
    prefix = [str(root / "benches" / "own_folder")] if wrapper else []
    return subprocess.run(prefix + command, cwd=cwd or root, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("target", ["build/signoff/run/result.txt", "{root}/build/signoff/run/result.txt"])
def test_write_inside_the_run_folder_passes(project, target):
    result = confined(project, WRITE + [target.format(root=project)])
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "signoff" / "run" / "result.txt").read_text() == "written\n"


def test_nested_writes_inside_the_run_folder_pass(project):
    result = confined(project, WRITE + ["build/signoff/run/flow/logs/stage/deep.log"])
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "signoff" / "run" / "flow" / "logs" / "stage" / "deep.log").is_file()


def test_run_folder_given_by_a_relative_path_from_inside_it(project):
    run = project / "build" / "signoff" / "run"
    result = confined(project, WRITE + ["here.txt"], run=".", cwd=run)
    assert result.returncode == 0, result.stderr
    assert (run / "here.txt").is_file()


@pytest.mark.parametrize("target", [
    "stray.txt",
    "{root}/stray.txt",
    "build/stray.txt",
    "build/signoff/stray.txt",
    "build/signoff/other/stray.txt",
    "build/signoff/run/../stray.txt",
    "{root}/build/fit/typical/stray.txt",
    "rtl/stray.txt",
])
def test_write_elsewhere_in_the_project_fails(project, target):
    before = tree(project)
    result = confined(project, WRITE + [target.format(root=project)])
    assert result.returncode != 0
    assert "Read-only file system" in result.stderr
    assert tree(project) == before


def test_overwriting_a_project_file_fails_and_keeps_it(project):
    result = confined(project, WRITE + ["rtl/kept.sv"])
    assert result.returncode != 0
    assert (project / "rtl" / "kept.sv").read_text() == "module kept; endmodule\n"


def test_write_from_a_working_folder_elsewhere_in_the_project_fails(project):
    result = confined(project, WRITE + ["stray.txt"], run=project / "build" / "signoff" / "run",
                      cwd=project / "rtl")
    assert result.returncode != 0
    assert not (project / "rtl" / "stray.txt").exists()


@pytest.mark.parametrize("run, message", [
    (None, "own_folder: SIGNOFF_DIR is not set, so the bench has no run folder"),
    ("", "own_folder: SIGNOFF_DIR is not set, so the bench has no run folder"),
    ("build/signoff/missing", "own_folder: the run folder build/signoff/missing is not a folder"),
    ("rtl/kept.sv", "own_folder: the run folder rtl/kept.sv is not a folder"),
])
def test_missing_run_folder_fails(project, run, message):
    result = confined(project, WRITE + ["build/signoff/run/result.txt"], run=run)
    assert result.returncode != 0
    assert result.stderr.strip() == message
    assert not (project / "build" / "signoff" / "run" / "result.txt").exists()


@pytest.mark.parametrize("run", [".", ".."])
def test_run_folder_holding_the_project_fails(project, run):
    result = confined(project, ["true"], run=run)
    assert result.returncode != 0
    assert result.stderr.startswith("own_folder: the run folder ")
    assert "holds the project's root" in result.stderr


def test_build_folder_that_is_a_link_fails(project, tmp_path):
    shutil.move(project / "build", tmp_path / "elsewhere")
    (project / "build").symlink_to(tmp_path / "elsewhere")
    result = confined(project, ["true"])
    assert result.returncode != 0
    assert result.stderr.strip().endswith("build is a link, whose target would stay writable")


def test_no_mount_namespace_fails(project):
    result = confined(project, ["setpriv", "--bounding-set=-sys_admin", str(project / "benches" / "own_folder")]
                      + WRITE + ["build/signoff/run/result.txt"], wrapper=False)
    assert result.returncode != 0
    assert result.stderr.startswith("own_folder: cannot make a mount namespace, which needs root: ")
    assert len(result.stderr.splitlines()) == 1
    assert not (project / "build" / "signoff" / "run" / "result.txt").exists()


def test_no_command_fails(project):
    result = confined(project, [])
    assert result.returncode != 0
    assert result.stderr.strip() == "own_folder: no command given"


def test_exit_status_of_the_command_is_kept(project):
    assert confined(project, ["sh", "-c", "exit 3"]).returncode == 3


def test_python_writes_no_bytecode(project):
    result = confined(project, ["sh", "-c", 'echo "$PYTHONDONTWRITEBYTECODE"'])
    assert result.returncode == 0, result.stderr
    assert result.stdout == "1\n"


def test_the_project_itself_is_confined():
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="own_folder_", dir=build))
    stray = build / f"{run.name}_stray.txt"
    try:
        inside = confined(ROOT, WRITE + [str(run / "sub" / "result.txt")], run=run)
        assert inside.returncode == 0, inside.stderr
        outside = confined(ROOT, WRITE + [str(stray)], run=run)
        assert outside.returncode != 0
        assert not stray.exists()
    finally:
        stray.unlink(missing_ok=True)
        shutil.rmtree(run)


def test_every_command_bench_is_confined():
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    commands = [bench["command"] for bench in config["bench"] if "command" in bench]
    assert commands
    for command in commands:
        assert command.startswith("benches/own_folder "), command
