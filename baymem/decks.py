"""Bench deck reading"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# SPICE scale factors, longest first where two share a letter
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class DeckError(ValueError):
    """A deck whose parameters or included files cannot be read."""


def spice_value(text, params):
    """Value of a SPICE number or a braced expression of earlier parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    # Write each number with its scale factor as a plain number
    def plain(match):
        return repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1))

    # Evaluate without builtins, since a deck's expressions are arithmetic of its parameters
    try:
        return float(eval(NUMBER.sub(plain, expression), {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise DeckError(f"cannot evaluate {text!r} from the deck's parameters ({error})") from None


def parameters(text, **given):
    """Every .param of a deck's text, in order, with given values in place of the deck's own."""
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in ASSIGNMENT.findall(line[len(".param"):]):
            params[name] = given[name] if name in given else spice_value(value, params)
    return params


def text_with_includes(path, root=ROOT):
    """A deck's text with each project file that it includes through $ROOT put in place, as signoff does."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"deck {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include") and "$ROOT" in line:
            included = Path(line.split(None, 1)[1].strip().strip('"').replace("$ROOT", str(root)))
            if not included.is_file():
                raise DeckError(f"{path}: included file {included} is missing")
            lines.append(text_with_includes(included, root))
        else:
            lines.append(line)
    return "\n".join(lines)
