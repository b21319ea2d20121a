from pathlib import Path

import pytest

REVIEW = Path(__file__).parents[1] / "doc" / "design_review.rst"
FINDINGS = ([f"R{number}" for number in range(1, 15)] + ["Case 1", "Case 2", "D1 well"]
            + ["ss_cold", "X at 3.0 V", "0.5 A at ss"] + [f"S{number}" for number in range(1, 8)] + [f"T{number}" for number in range(1, 6)]
            + [f"R{number}" for number in range(15, 26)] + [f"A{number}" for number in range(1, 9)]
            + [f"R{number}" for number in range(26, 32)] + [f"B{number}" for number in range(1, 7)]
            + [f"C{number}" for number in range(1, 9)] + [f"M{number}" for number in range(1, 10)]
            + [f"R{number}" for number in range(32, 37)] + [f"E{number}" for number in range(1, 12)] + ["L1", "L2"])
SEVERITIES = {"high", "medium", "low", "none"}


def table_rows(text):
    """Rows of the list-table, each a list of its cells' text."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows and line.strip():
            rows[-1][-1] += " " + line.strip()
        elif rows and line.strip() and not line.startswith(" "):
            break
    return rows


@pytest.fixture(scope="module")
def rows():
    found = table_rows(REVIEW.read_text())
    assert found, f"{REVIEW}: no list-table rows"
    return found


def test_every_finding_has_one_row(rows):
    assert [row[0] for row in rows[1:]] == FINDINGS


def test_every_row_has_case_severity_fix_and_test(rows):
    for row in rows:
        assert len(row) == 5, row[0]
        assert all(cell for cell in row), row[0]
    for row in rows[1:]:
        assert row[2] in SEVERITIES, row[0]


def test_short_row_is_found():
    text = "   * - Id\n     - a\n   * - R1\n     - case\n     - high\n"
    assert [len(row) for row in table_rows(text)] == [2, 3]
