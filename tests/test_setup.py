import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments, cwd=ROOT, path=None, **variables):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    command = ["make", "--no-print-directory", *arguments] + [f"{key}={value}" for key, value in variables.items()]
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)


def readme_commands():
    text = (ROOT / "README.md").read_text()
    setting_up = text[text.index("## Setting up"):text.index("## Tools")]
    return [line.split("#")[0].strip() for line in setting_up.splitlines() if line.startswith("make")]


# README and CI
def test_ci_calls_the_readme_commands():
    assert readme_commands() == ["make", "make test"]
    lines = [line.strip() for line in (ROOT / ".ci/run").read_text().splitlines()]
    steps = [line for line in lines if line.startswith("make")]
    assert steps == ["make", "make test"]
    assert "bash scripts/install.sh debian" in lines


def test_make_test_runs_the_record_check_before_signoff():
    text = (ROOT / "Makefile").read_text()
    stages = re.search(r"for stage in ([a-z ]+); do", text).group(1).split()
    assert stages.index("check") < stages.index("signoff")


def test_make_test_runs_the_extracted_tests_after_the_build_and_before_signoff():
    text = (ROOT / "Makefile").read_text()
    stages = re.search(r"for stage in ([a-z ]+); do", text).group(1).split()
    assert stages.index("all") < stages.index("extracted") < stages.index("check") < stages.index("signoff")
    done = make("-n", "extracted")
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "signoff extract" in line or "pytest" in line]
    assert len(lines) == 2 and lines[0].endswith(
        "signoff extract signoff/lpf5.toml lpf5_caps1 lpf5_caps2 lpf5_caps3 lpf5_caps4 lpf5_caps5 lpf5_bias")
    assert lines[1].endswith("-m pytest -q -m extracted")


# Virtual environment on first use
def test_fresh_clone_makes_the_environment_first(tmp_path):
    done = make("-n", "-B", "all", VENV=tmp_path / "venv")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    install = next(k for k, line in enumerate(lines) if "scripts/install.sh python" in line)
    first_use = next(k for k, line in enumerate(lines) if f"{tmp_path}/venv/bin/python" in line)
    assert install < first_use


def test_install_script_refuses_an_unknown_step():
    done = subprocess.run(["bash", "scripts/install.sh", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "usage" in done.stderr


# Early stops with one line
def test_unset_kit_stops_with_one_line():
    done = make("kit", PDK_ROOT="")
    assert done.returncode != 0
    message = done.stderr.strip().splitlines()
    assert any("PDK_ROOT is not set" in line for line in message)


def test_wrong_kit_stops_with_one_line():
    done = make("kit", PDK_ROOT="nokit")
    assert done.returncode != 0
    assert any("nokit/ihp-sg13g2/libs.tech/xschem/xschemrc not found" in line
               for line in done.stderr.splitlines())


def test_kit_check_passes_on_this_machine():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the kit check can't run")
    assert make("kit").returncode == 0


def test_missing_tool_stops_with_one_line(tmp_path):
    # a PATH with the shell tools that the recipe needs, but no xschem
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("sh", "bash", "make", "mkdir", "test", "grep", "env"):
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        (folder / tool).symlink_to(found)
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "cells", copy / "cells")
    done = make("build/spice/ota.spice", cwd=copy, path=str(folder))
    assert done.returncode != 0
    assert any("xschem not found on PATH" in line for line in done.stderr.splitlines())
    assert not (copy / "build" / "spice" / "ota.spice").exists()
