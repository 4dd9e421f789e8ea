import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_strakel(arguments, cwd, env=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT)
    if env:
        environment.update(env)
    return subprocess.run(
        [sys.executable, "-m", "strakel.cli", *arguments], cwd=cwd, capture_output=True, text=True, env=environment
    )


@pytest.fixture
def kit_copy(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    target = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    for folder in ("lef", "gds"):
        shutil.copytree(source / folder, target / folder)
    decks = Path("libs.tech") / "klayout" / "tech" / "drc" / "rule_decks"
    (tmp_path / "pdk" / "ihp-sg13g2" / decks).mkdir(parents=True)
    shutil.copyfile(
        Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / decks / "sg13g2_tech_default.json",
        tmp_path / "pdk" / "ihp-sg13g2" / decks / "sg13g2_tech_default.json",
    )
    return tmp_path / "pdk"


@pytest.fixture
def project_copy(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    shutil.copytree(ROOT / "tech", project / "tech")
    (project / "cells").mkdir()
    return project


SUMMARY = []


def pytest_terminal_summary(terminalreporter):
    if SUMMARY:
        terminalreporter.write_sep("-", "strakel figures")
        for line in SUMMARY:
            terminalreporter.write_line(line)
