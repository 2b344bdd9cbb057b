# ----------------------------------------------------------------------
# test_doc.py: review table renders as reStructuredText tables
# ----------------------------------------------------------------------
import io

import docutils.core
import docutils.nodes

from tests.conftest import ROOT

REVIEW = ROOT / "doc" / "design_review.rst"


def _render(text):
    errors = io.StringIO()
    tree = docutils.core.publish_doctree(
        text, settings_overrides={"warning_stream": errors, "report_level": 2, "halt_level": 5})
    return tree, errors.getvalue()


def _first_cells(table):
    body = next(table.findall(docutils.nodes.tbody))
    return [row.children[0].astext().split(".")[0] for row in body.children]


def test_review_table_renders_without_a_warning():
    tree, errors = _render(REVIEW.read_text())
    assert errors == ""
    tables = list(tree.findall(docutils.nodes.table))
    assert len(tables) == 7
    assert _first_cells(tables[0]) == [f"R{i}" for i in range(1, 11)]
    assert _first_cells(tables[1]) == ["Case 1"]
    assert _first_cells(tables[2]) == [f"E{i}" for i in range(1, 6)]
    assert _first_cells(tables[3]) == [f"L{i}" for i in range(1, 9)]
    assert _first_cells(tables[4]) == [f"T{i}" for i in range(1, 4)]
    assert _first_cells(tables[6]) == [f"M{i}" for i in range(1, 7)] + [
        "S1 to S4, D1 to D3", "ngspice ran each circuit twice", "O1"]


def test_every_finding_has_a_severity_of_three_grades():
    tree, _ = _render(REVIEW.read_text())
    tables = list(tree.findall(docutils.nodes.table))
    for table in tables[:5] + tables[6:]:
        body = next(table.findall(docutils.nodes.tbody))
        for row in body.children:
            assert row.children[2].astext() in ("high", "medium", "low"), row.astext()[:40]


def test_layout_check_cases_keep_their_severities():
    tree, _ = _render(REVIEW.read_text())
    body = next(list(tree.findall(docutils.nodes.table))[3].findall(docutils.nodes.tbody))
    assert [row.children[2].astext() for row in body.children] == \
        ["medium", "medium", "medium", "medium", "high", "low", "low", "low"]


def test_a_broken_table_is_reported():
    text = REVIEW.read_text().replace("   * - R10.", "   * R10.", 1)
    _, errors = _render(text)
    assert "list-table" in errors
