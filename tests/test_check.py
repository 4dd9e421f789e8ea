import shutil

from conftest import ROOT, run_strakel


def test_check_unknown_cell_stops(project_copy):
    shutil.copytree(ROOT / "cells" / "lbbit_1", project_copy / "cells" / "lbbit_1")
    result = run_strakel(["check", "nosuchcell"], cwd=project_copy)
    assert result.returncode != 0
    assert "unknown cell nosuchcell" in result.stderr
    assert "SIGNOFF" not in result.stdout


def test_check_without_signoff_stops(project_copy, tmp_path):
    shutil.copytree(ROOT / "cells" / "lbbit_1", project_copy / "cells" / "lbbit_1")
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    result = run_strakel(["check", "all"], cwd=project_copy, env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr
