from carrel.tech.layers import LABEL_OF, LAYERS, PIN_OF
from carrel.tech.rules import RULES, Rule, rule, rule_nm

KIT = "sky130A"
GRID = 0.005  # manufacturing grid, um


class KitError(ValueError):
    pass


def require_kit(kit):
    if kit != KIT:
        raise KitError(f"carrel draws for the {KIT} kit only, not {kit!r}")
    return kit


__all__ = ["GRID", "KIT", "KitError", "LABEL_OF", "LAYERS", "PIN_OF", "RULES", "Rule", "require_kit", "rule", "rule_nm"]
