"""Design review table"""

from pathlib import Path

import pytest

from baymem.checks.review import covers, main, missing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINDINGS = [f"R{number}" for number in range(1, 10)] + [f"B{number}" for number in range(1, 6)]


def test_every_finding_names_covers_that_exist():
    found = covers((ROOT / "doc" / "design_review.rst").read_text())
    for finding, named in found.items():
        print(finding, named)
    assert list(found) == FINDINGS
    assert missing(found, ROOT) == []


def test_broken_covers_are_named():
    found = covers((CASES / "review_broken_covers.rst").read_text())
    problems = missing(found, ROOT)
    print("\n".join(problems))

    # Name every cover that does not exist and the row that names none
    assert "R1: tests/test_no_such_file.py does not exist" in problems
    assert "R2: tests/test_sizing.py::test_no_such_test does not exist" in problems
    assert "R2: spec:no_such_row does not exist" in problems
    assert "R3: names no test or run" in problems
    assert "R4: make no-such-target does not exist" in problems
    assert "R4: bench:no_such_bench does not exist" in problems
    assert "R4: fault:no_such_fault does not exist" in problems
    assert len(problems) == 7

    # Keep the covers that exist out of the list
    assert not [line for line in problems if line.startswith(("R1: tests/test_netlist.py", "R5"))]


@pytest.mark.parametrize("case, message", [
    ("review_garbled.rst", "has 2 cells where the header has 3"),
    ("review_no_column.rst", "no 'Covered by' column"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(ValueError, match=message):
        covers((CASES / case).read_text())


def test_command_fails_on_broken_covers_and_missing_table(capsys):
    assert main([str(CASES / "review_broken_covers.rst"), str(ROOT)]) == 1
    with pytest.raises(FileNotFoundError):
        main([str(CASES / "no_such_table.rst"), str(ROOT)])
    assert main([]) == 2
