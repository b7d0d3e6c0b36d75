"""Every deck that instantiates the whole filter includes each of its levels"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["cells/perlog.spice", "cells/splitter.spice", "cells/divider.spice",
          "cells/sinhcosh.spice"]
WHOLE = re.compile(r"^x\S*\s.*\sperlog\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


def read(path):
    """A deck's lines and the includes it reaches through the project's files"""
    lines, included, todo = [], set(), [path]
    while todo:
        for line in todo.pop().read_text().splitlines():
            lines.append(line)
            m = INCLUDE.match(line)
            if m and m.group(1) not in included:
                included.add(m.group(1))
                if (ROOT / m.group(1)).is_file():
                    todo.append(ROOT / m.group(1))
    return lines, included


def decks():
    found = sorted(p for folder in ("benches", "records") for p in (ROOT / folder).glob("*.sp"))
    return [p for p in found if any(WHOLE.match(line) for line in read(p)[0])]


def test_decks_found():
    # the func and noise benches (through the harness) and the cascade record
    names = {p.name for p in decks()}
    assert {"func.sp", "noise.sp", "cascade.sp"} <= names


@pytest.mark.parametrize("deck", decks(), ids=lambda p: f"{p.parent.name}/{p.name}")
def test_deck_includes_every_level(deck):
    missing = [level for level in LEVELS if level not in read(deck)[1]]
    assert not missing, f"{deck.name} lacks {missing}"
