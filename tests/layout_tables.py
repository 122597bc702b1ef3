# ---------------------------------------------------------------------------
# layout_tables.py   Placement tables read from the layout scripts
# ---------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tcl_list(text):
    """Elements of a Tcl list; a braced element stays one string."""
    items, depth, word = [], 0, ""
    for char in text:
        if char == "{":
            if depth:
                word += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ValueError("unbalanced braces")
            if depth:
                word += char
            else:
                items.append(word)
                word = ""
        elif char.isspace() and not depth:
            if word:
                items.append(word)
            word = ""
        else:
            word += char
    if depth:
        raise ValueError("unbalanced braces")
    if word:
        items.append(word)
    return items


def script_table(script, name):
    """The braced value of the first 'set NAME {...}' in a layout script, as a Tcl list."""
    text = (ROOT / script).read_text()
    match = re.search(r"^\s*set\s+" + re.escape(name) + r"\s+\{", text, re.M)
    if not match:
        raise ValueError(f"{script}: no table {name}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return tcl_list(text[start:index])
    raise ValueError(f"{script}: table {name} is not closed")
