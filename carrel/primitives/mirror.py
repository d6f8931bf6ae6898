"""Current mirror: reference and output units interdigitated in one symmetric row per row of
the array, gates joined, the reference drain on the gate."""
from fractions import Fraction

from carrel.devices.mos import FLAVOURS
from carrel.primitives.array import Group, PrimitiveError, mos_array


def palindrome(counts):
    """A symmetric order of the letters, counts[letter] of each, spread evenly."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PrimitiveError(f"a symmetric row holds at most one odd count, not {dict(counts)}")
    half = {letter: count // 2 for letter, count in counts.items()}
    total = sum(half.values())
    # Each letter's units go where its running share first reaches the next whole unit.
    order = []
    placed = {letter: 0 for letter in half}
    for position in range(total):
        def lag(letter):
            return Fraction(half[letter] * (position + 1), total) - placed[letter]
        letter = max((letter for letter in half if placed[letter] < half[letter]), key=lambda item: (lag(item), item))
        placed[letter] += 1
        order.append(letter)
    middle = odd[0] if odd else ""
    return "".join(order) + middle + "".join(reversed(order))


def mirror(name, flavour, finger, length, ratio, reference_units=1, rows=1, dummies=1, kit="sky130A"):
    """A 1:ratio mirror, finger and length in nm; ports in, out and the rail."""
    if flavour not in FLAVOURS:
        raise PrimitiveError(f"no MOS flavour {flavour!r}")
    if not isinstance(reference_units, int) or reference_units < 1:
        raise PrimitiveError(f"{name}: the reference takes 1 or more units, not {reference_units!r}")
    output = Fraction(ratio).limit_denominator(1000) * reference_units
    if output.denominator != 1 or output < 1:
        raise PrimitiveError(f"{name}: a 1:{ratio} mirror with {reference_units} reference units needs "
                             f"{float(output):g} output units, which the array cannot hold")
    output = int(output)
    if reference_units % rows or output % rows:
        raise PrimitiveError(f"{name}: {reference_units} reference and {output} output units do not split into {rows} rows")
    rail = "vdd" if FLAVOURS[flavour].well else "vss"
    groups = {"A": Group("reference", "in", "in", rail), "B": Group("output", "out", "in", rail)}
    reference, copies = reference_units // rows, output // rows
    if reference % 2 and copies % 2:
        raise PrimitiveError(f"{name}: {reference} reference and {copies} output units a row are two odd counts, which "
                             f"no symmetric row holds; {2 * reference_units} reference units give "
                             f"{2 * reference} and {2 * copies}")
    row = palindrome({"A": reference, "B": copies})
    return mos_array(name, flavour, finger, length, groups, [row] * rows, rail, ports=["in", "out", rail],
                     dummies=dummies, kit=kit)
