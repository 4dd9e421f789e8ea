import shutil

import pytest

from strakel import model, simulate
from strakel.errors import StrakelError
from conftest import ROOT, SUMMARY, run_strakel

TABLE_A = "11100010"
TABLE_B = "11110101"


def test_exhaustive(tmp_path):
    pairs, wrong = simulate.exhaustive("cmp8", ROOT, tmp_path)
    SUMMARY.append(f"cmp8 exhaustive in Icarus: {len(pairs)} pairs, {len(wrong)} mismatches against strakel.model")
    assert len(pairs) == 65536
    assert {(a, b) for a, b, *_ in pairs} == {(a, b) for a in range(256) for b in range(256)}
    shown = ", ".join(f"a={a} b={b} lt={lt} eq={eq} held={held} want lt={want_lt} eq={want_eq}"
                      for a, b, lt, eq, held, want_lt, want_eq in wrong[:3])
    assert not wrong, f"cmp8 exhaustive: {len(wrong)} mismatches of {len(pairs)} pairs; first: {shown}"


def test_table1_in_icarus():
    result = run_strakel(["sim", "cmp8", "--a", TABLE_A, "--b", TABLE_B], cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "LT 00010101" in lines
    assert "Equal 11101000" in lines
    assert "EQ 11110000" in lines
    assert "lt 1 eq 0" in lines
    rows = model.rows(int(TABLE_A, 2), int(TABLE_B, 2), 8)
    for name in ("LT", "Equal", "EQ"):
        assert f"{name} {''.join(map(str, rows[name]))}" in lines


@pytest.mark.parametrize("arguments, message", [
    (["cmp8", "--a", "1110001", "--b", TABLE_B], "A must have 8 bits"),
    (["cmp8", "--a", TABLE_A, "--b", "111101011"], "B must have 8 bits"),
    (["cmp8", "--a", "1110001x", "--b", TABLE_B], "A must hold only 0 and 1"),
    (["cmp8", "--a", TABLE_A, "--b", "1111 101"], "B must hold only 0 and 1"),
    (["cmp9", "--a", TABLE_A, "--b", TABLE_B], "unknown block cmp9"),
])
def test_bad_input_stops(arguments, message):
    result = run_strakel(["sim", *arguments], cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_missing_iverilog_stops(tmp_path):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    result = run_strakel(["sim", "cmp8", "--a", TABLE_A, "--b", TABLE_B], cwd=ROOT, env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


def test_compile_error_fails(tmp_path):
    project = tmp_path / "project"
    for path in simulate.sources("cmp8", ROOT):
        target = project / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    broken = project / "blocks" / "cmp8" / "cmp8.v"
    broken.write_text(broken.read_text().replace("endmodule", ""))
    with pytest.raises(StrakelError, match="iverilog failed on cmp8"):
        simulate.exhaustive("cmp8", project, tmp_path / "run")


def test_missing_source_fails(tmp_path):
    for path in simulate.sources("cmp8", ROOT):
        if path.name != "dlatn_1.v":
            target = tmp_path / path.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    with pytest.raises(StrakelError, match="dlatn_1.v does not exist"):
        simulate.sources("cmp8", tmp_path)


@pytest.mark.parametrize("lines, message", [
    (["pair 0 0 0 1 0", "pair 0 1 1 0 1", "done 2", "garbage"], "unparsed simulation line"),
    (["pair 0 0 0 1 0", "pair 0 1 1 0"], "unparsed simulation line"),
    (["pair 0 0 0 1 0", "pair 0 1 1 0 1"], "no done line"),
    (["pair 0 0 0 1 0", "done 2"], "reported 2 pairs and printed 1"),
    (["pair 0 0 0 1 0", "done 1"], "expected 2"),
])
def test_garbled_pairs_fail(lines, message):
    with pytest.raises(StrakelError, match=message):
        simulate.parse_pairs(lines, 2)


def test_table_output_without_a_row_fails():
    lines = ["row LT 00010101", "row Equal 11101000", "result lt 1 eq 0 held 1", "done 1"]
    with pytest.raises(StrakelError, match="lacks EQ"):
        simulate.parse_table(lines, 8)


def test_short_row_fails():
    lines = ["row LT 0001010", "row Equal 11101000", "row EQ 11110000", "result lt 1 eq 0 held 1", "done 1"]
    with pytest.raises(StrakelError, match="has 7 bits"):
        simulate.parse_table(lines, 8)


@pytest.mark.parametrize("pair", [(3, 5, 0, 0, 1), (3, 5, 1, 1, 1), (3, 5, 1, 0, 0), (5, 3, 1, 0, 1),
                                  (5, 5, 0, 0, 0), (3, 5, None, 0, 1)])
def test_wrong_pair_is_counted(pair):
    assert len(simulate.mismatches([pair], 8)) == 1


def test_right_pairs_pass():
    assert simulate.mismatches([(3, 5, 1, 0, 1), (5, 3, 0, 0, 0), (5, 5, 0, 1, 0)], 8) == []
