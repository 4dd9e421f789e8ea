import pytest

from strakel import pins, template
from strakel.errors import StrakelError
from conftest import CASES, ROOT, SUMMARY

DATA = template.load(ROOT / "tech" / "template.toml")


def least(case):
    return pins.access(pins.read_macro(CASES / case), DATA)["A"]


@pytest.mark.parametrize("case, expected", [
    ("pin_bar_two_columns.lef", 2),
    ("pin_bar_one_column.lef", 1),
    ("pin_bar_low_one_column.lef", 1),
    ("pin_bar_blocked_above.lef", 2),
    ("pin_bar_blocked_both.lef", 0),
])
def test_access_columns(case, expected):
    assert least(case)["columns"] == expected


def test_phases_of_the_site_against_the_router():
    assert pins.phases(0.48, 0.42) == [0.0, 0.06, 0.12, 0.18, 0.24, 0.3, 0.36]


@pytest.mark.parametrize("case", ["pin_bar_one_column.lef", "pin_bar_low_one_column.lef"])
def test_least_is_the_worst_phase(case):
    cell = pins.read_macro(CASES / case)
    pitch = DATA["tracks"]["Metal2"]["x_pitch"]
    rects = cell["pins"]["A"]["layers"]["Metal1"]
    landings = [tuple(landing) for landing in DATA["via1"]["metal1_landings"]]
    counts = {}
    for phase in pins.phases(0.48, pitch):
        tracks = [index * pitch - phase for index in range(1, 8)]
        counts[phase] = len(pins.columns(rects, [], cell["height"], tracks, landings, 0.2, 0.21))
    worst = least(case)
    assert worst["columns"] == min(counts.values())
    assert counts[worst["phase"]] == worst["columns"]
    assert len(set(counts.values())) > 1


@pytest.mark.parametrize("case, message", [
    ("pin_garbled_rect.lef", "unparsed line"),
    ("macro_without_size.lef", "no SIZE"),
    ("pin_not_closed.lef", "ends inside A"),
    ("site_without_size.lef", "no MACRO"),
    ("no_such_file.lef", "cannot read"),
])
def test_garbled_lef_fails(case, message):
    with pytest.raises(StrakelError, match=message):
        pins.read_macro(CASES / case)


def test_pin_without_metal1_fails():
    with pytest.raises(StrakelError, match="no Metal1 shape"):
        least("pin_on_metal2_only.lef")


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


CELLS = sorted(path.stem for path in (ROOT / "lef").glob("*.lef") if path.stem != "DoubleSite")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins_meet_the_rule_or_are_listed(cell):
    result = pins.access(pins.read_macro(ROOT / "lef" / f"{cell}.lef"), DATA)
    short = pins.failing(result)
    listed = f"plan:{cell}:pin_access" in pending_keys()
    SUMMARY.append(f"{cell} Metal2 access columns, least per pin: "
                   + ", ".join(f"{name} {worst['columns']}" for name, worst in result.items())
                   + (" (listed miss in signoff/pending)" if listed else ""))
    if listed:
        assert short, f"plan:{cell}:pin_access is listed in signoff/pending but every pin meets the rule"
    else:
        assert not short, f"{cell} pins with fewer than {pins.LEAST_COLUMNS} access columns: {short}"
