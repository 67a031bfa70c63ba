"""Design review table covers"""

import re
import sys
import tomllib
from pathlib import Path

# Cover forms that a row of the table may name
TEST_FORM = re.compile(r"^tests/[\w/]+\.py(::\w+)?$")
CONFIG_FORM = re.compile(r"^(spec|bench|fault):[\w-]+$")
MAKE_FORM = re.compile(r"^make [\w-]+$")
PATH_FORM = re.compile(r"^\.?[\w.-]+(/[\w.*-]+)+$")

LITERAL = re.compile(r"``([^`]+)``")
COVER_HEADER = "Covered by"


def rows(text):
    """Return the cells of each row of the first list-table, the header row first."""
    found = []
    cell = None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith(".. list-table::"):
            if inside:
                break
            inside = True
            continue
        if not inside:
            continue
        if line.startswith("   * - "):
            found.append([line[7:].strip()])
            cell = found[-1]
        elif line.startswith("     - "):
            if not found:
                raise ValueError(f"line {number}: a cell comes before any row")
            found[-1].append(line[7:].strip())
        elif line.startswith("       ") and found:
            found[-1][-1] = (found[-1][-1] + " " + line.strip()).strip()
        elif line.strip() == "" or line.startswith("   :"):
            continue
        elif found:
            break
        else:
            raise ValueError(f"line {number}: can't read the list-table here: {line!r}")
    if cell is None:
        raise ValueError("no list-table rows found")
    return found


def covers(text):
    """Map each finding to the covers named in its 'Covered by' cell."""
    table = rows(text)
    header = table[0]
    if COVER_HEADER not in header:
        raise ValueError(f"the table has no '{COVER_HEADER}' column, only {header}")
    column = header.index(COVER_HEADER)
    found = {}
    for row in table[1:]:
        if len(row) != len(header):
            raise ValueError(f"row {row[0]!r} has {len(row)} cells where the header has {len(header)}")
        named = [token for token in LITERAL.findall(row[column]) if is_cover(token)]
        found[row[0]] = named
    return found


def is_cover(token):
    return bool(TEST_FORM.match(token) or CONFIG_FORM.match(token) or MAKE_FORM.match(token)
                or PATH_FORM.match(token))


def configuration(root, path):
    """Names of the rows, benches and faults of a configuration and the files it includes."""
    names = {"spec": set(), "bench": set(), "fault": set()}
    pending = [Path(root) / path]
    while pending:
        current = pending.pop()
        data = tomllib.loads(current.read_text())
        for kind in names:
            for entry in data.get(kind, []):
                if "name" not in entry:
                    raise ValueError(f"{current}: a [[{kind}]] entry has no name")
                names[kind].add(entry["name"])
        if "include" in data:
            included = data["include"]
            pending += [Path(root) / item for item in ([included] if isinstance(included, str) else included)]
    return names


def make_targets(root):
    text = (Path(root) / "Makefile").read_text()
    return set(re.findall(r"^([\w-]+):", text, re.MULTILINE))


def test_exists(root, token):
    """A test file, or a test function in it."""
    path, _, function = token.partition("::")
    file = Path(root) / path
    if not file.is_file():
        return False
    return not function or re.search(rf"^def {function}\(", file.read_text(), re.MULTILINE) is not None


def missing(found, root, config="signoff/dual_memory.toml"):
    """Return one line for each row without a cover and each cover that does not exist."""
    names = configuration(root, config)
    targets = make_targets(root)
    problems = []
    for finding, named in found.items():
        if not named:
            problems.append(f"{finding}: names no test or run")
        for token in named:
            if TEST_FORM.match(token):
                present = test_exists(root, token)
            elif CONFIG_FORM.match(token):
                kind, name = token.split(":")
                present = name in names[kind]
            elif MAKE_FORM.match(token):
                present = token.split()[1] in targets
            else:
                present = any(Path(root).glob(token))
            if not present:
                problems.append(f"{finding}: {token} does not exist")
    return problems


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python -m baymem.checks.review TABLE.rst ROOT", file=sys.stderr)
        return 2
    table, root = arguments

    # Read the table and name each cover
    found = covers(Path(table).read_text())
    for finding, named in found.items():
        print(f"{finding}: {', '.join(named) or 'nothing'}")

    # Judge the covers
    problems = missing(found, root)
    for line in problems:
        print(f"review: {line}", file=sys.stderr)
    print(f"review: {len(found)} findings, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
