import os
import sys

import gdstk
import pytest

from benchdeck import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import capm_rule  # noqa: E402
from capm_rule import RuleError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LAYERS = {"capm": (89, 44), "met3": (70, 20), "met2": (69, 20), "met1": (68, 20), "diff": (65, 20), "poly": (66, 20)}
PLATE = [("capm", (0, 0, 10, 10)), ("met3", (-0.3, -0.3, 10.3, 10.3))]


def layout(tmp_path, shapes):
    cell = gdstk.Cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return str(path)


def check(tmp_path, shapes, capsys):
    code = capm_rule.main([layout(tmp_path, shapes), "--report", str(tmp_path / "case.lyrdb")])
    return code, capsys.readouterr().out


# runs of the kit's rule

def test_straddling_shapes_count_their_inner_edges(tmp_path, capsys):
    # the diff crosses one side (3 inner edges) and the poly runs right across (2); met1 outside and met2 under
    # the plate are not the rule's
    shapes = PLATE + [("diff", (2, -2, 4, 3)), ("poly", (-1, 5, 11, 6)), ("met1", (12, 0, 13, 10)),
                      ("met2", (1, 1, 9, 2))]
    code, out = check(tmp_path, shapes, capsys)
    assert out.splitlines()[0] == "capm.10 errors = 5"
    assert code == 1


def test_capacitor_over_nothing_is_clean(tmp_path, capsys):
    code, out = check(tmp_path, PLATE + [("met2", (1, 1, 9, 2)), ("diff", (12, 0, 14, 10))], capsys)
    assert out.splitlines()[0] == "capm.10 errors = 0"
    assert code == 0


# the deck

def test_deck_takes_the_kit_lines():
    kit = capm_rule.kit_text(capm_rule.KIT_DECK)
    deck = capm_rule.build_deck(kit).splitlines()
    assert deck[2:4] == ["deep", "threads(1)"]
    assert len([line for line in deck if '.output("capm.10"' in line]) == 6
    assert all(line in kit for line in deck[4:])
    for name in ("capm", "nwell", "diff", "tap", "poly", "li", "m1"):
        assert any(line.startswith(name + " = ") for line in deck)


def test_kit_deck_without_the_rule_fails(tmp_path, capsys):
    macro = tmp_path / "rules.lydrc"
    macro.write_text("<klayout-macro><text>capm = polygons(89, 44)\ncapm.width(1.0).output(\"capm.1\")\n"
                     "</text></klayout-macro>\n")
    code = capm_rule.main([layout(tmp_path, PLATE), "--report", str(tmp_path / "case.lyrdb"),
                           "--kit-deck", str(macro)])
    assert code == 2
    assert "no capm.10 lines" in capsys.readouterr().err


# reports

def test_report_counts_only_the_rule():
    assert capm_rule.count_errors(os.path.join(CASES, "capm_report_two.lyrdb")) == 2


@pytest.mark.parametrize("name, message", [
    ("capm_report_garbled.lyrdb", "unreadable report"),
    ("capm_report_no_category.lyrdb", "no capm.10 category"),
    ("capm_report_missing.lyrdb", "no report"),
])
def test_bad_reports_fail(name, message):
    with pytest.raises(RuleError, match=message):
        capm_rule.count_errors(os.path.join(CASES, name))
