"""User guide examples"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GUIDE = ROOT / "doc" / "primitives.rst"
BLOCK = re.compile(r"^\.\. code-block:: python\n\n((?:(?:   .*)?\n)+)", re.MULTILINE)


def examples(text):
    """The Python code blocks of an rst text, dedented."""
    found = []
    for match in BLOCK.finditer(text):
        lines = [line[3:] for line in match.group(1).splitlines()]
        found.append("\n".join(lines).strip() + "\n")
    return found


def test_guide_has_examples():
    print(f"user guide: code blocks of {GUIDE.relative_to(ROOT)}")
    assert examples(GUIDE.read_text())


@pytest.mark.parametrize("index", range(len(examples(GUIDE.read_text()))))
def test_example_runs(tmp_path, monkeypatch, index):
    code = examples(GUIDE.read_text())[index]
    print(f"user guide: running example {index + 1} in {tmp_path}")
    monkeypatch.chdir(tmp_path)
    exec(compile(code, f"{GUIDE.name} example {index + 1}", "exec"), {"__name__": "guide_example"})
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.gds"))
    print(f"  wrote {', '.join(written) or 'no GDS'}")
    assert written


def test_reader_finds_a_block_and_rejects_none():
    print("user guide reader: one block found, none in plain text")
    text = "Title\n\n.. code-block:: python\n\n   x = 1\n   y = 2\n\nAfter.\n"
    assert examples(text) == ["x = 1\ny = 2\n"]
    assert examples("No code here.\n") == []
