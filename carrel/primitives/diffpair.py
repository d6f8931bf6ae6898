"""Differential pair in common centroid: two rows, the second the first with the halves
swapped, one shared source."""
from carrel.devices.mos import FLAVOURS
from carrel.primitives.array import Group, PrimitiveError, mos_array
from carrel.primitives.mirror import palindrome


def diffpair(name, flavour, finger, length, units, dummies=1, kit="sky130A"):
    """units per side, finger and length in nm; ports d1 d2 g1 g2 tail and the body."""
    if flavour not in FLAVOURS:
        raise PrimitiveError(f"no MOS flavour {flavour!r}")
    if not isinstance(units, int) or units < 2 or units % 2:
        raise PrimitiveError(f"{name}: a common-centroid pair over two rows needs an even unit count "
                             f"per side, not {units!r}")
    body = "vdd" if FLAVOURS[flavour].well else "vss"
    groups = {"A": Group("m1", "d1", "g1", "tail"), "B": Group("m2", "d2", "g2", "tail")}
    half = units // 2
    if half % 2:
        first = "AB" * half
    else:
        first = palindrome({"A": half, "B": half})
    second = first.translate(str.maketrans("AB", "BA"))
    return mos_array(name, flavour, finger, length, groups, [first, second], body,
                     ports=["d1", "d2", "g1", "g2", "tail", body], dummies=dummies, kit=kit)
