import os
import re
from pathlib import Path

import pytest

from carrel.tech import KitError, RULES, require_kit
from carrel.tech.rules import MAGIC_TECH

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def klayout_values(text, name):
    """Every value that the deck's messages give for one rule, in um or um2."""
    values = []
    for line in text.splitlines():
        if f'.output("{name}"' not in line:
            continue
        message = line.split(f'.output("{name}"', 1)[1]
        found = re.findall(r":\s*([0-9./]+)\s*um", message)
        if not found:
            raise AssertionError(f"{name}: no value in {line.strip()!r}")
        values.extend(float(value) for group in found for value in group.split("/"))
    return values


def magic_values(text, name):
    """Every value, in um, of the Magic rules whose message ends in (name)."""
    joined = re.sub(r"\\\n\s*", " ", text)
    values = []
    for line in joined.splitlines():
        if f"({name})" not in line or line.lstrip().startswith("#"):
            continue
        statement = line.split('"', 1)[0]
        numbers = re.findall(r"\s(\d+)(?=\s|$)", statement)
        if not numbers:
            raise AssertionError(f"{name}: no value in {line.strip()!r}")
        values.append(int(numbers[-1]) / 1000)
    return values


def kit_values(rule):
    text = (PDK_ROOT / rule.source).read_text()
    return magic_values(text, rule.name) if rule.source == MAGIC_TECH else klayout_values(text, rule.name)


@pytest.mark.parametrize("name", ["poly.1a", "licon.11", "n/psdm.5a"])
def test_three_rules_read_back(name):
    rule = RULES[name]
    assert rule.value in kit_values(rule)


def test_every_rule_is_in_its_kit_file():
    missing = {name: kit_values(rule) for name, rule in RULES.items() if rule.value not in kit_values(rule)}
    assert not missing


def test_magic_rule_read_back():
    assert RULES["licon.9 + psdm.5a"].value in kit_values(RULES["licon.9 + psdm.5a"])


def test_reader_fails_on_an_unknown_rule():
    rule = RULES["poly.1a"]
    assert klayout_values((PDK_ROOT / rule.source).read_text(), "poly.99") == []


def test_reader_fails_on_a_garbled_message():
    with pytest.raises(AssertionError):
        klayout_values('poly.width(0.15).output("poly.1a", "poly.1a : min. poly width : wide")', "poly.1a")


def test_wrong_kit_stops():
    with pytest.raises(KitError, match="nokit"):
        require_kit("nokit")
