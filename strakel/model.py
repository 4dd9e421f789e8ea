from strakel.errors import StrakelError


def word(bits, width, name="word"):
    if not isinstance(bits, str) or len(bits) != width:
        raise StrakelError(f"{name} must have {width} bits, got {bits!r}")
    if set(bits) - {"0", "1"}:
        raise StrakelError(f"{name} must hold only 0 and 1, got {bits!r}")
    return int(bits, 2)


def _check(value, width):
    if width < 1:
        raise StrakelError(f"width must be at least 1, got {width}")
    if not 0 <= value < 1 << width:
        raise StrakelError(f"{value} does not fit in {width} bits")


def compare(a, b, width):
    _check(a, width)
    _check(b, width)
    return {"lt": int(a < b), "eq": int(a == b), "gt": int(a > b)}


def rows(a, b, width):
    """LT, Equal and EQ of the look-behind comparator, listed from bit width down to bit 1."""
    _check(a, width)
    _check(b, width)
    lt, equal, eq = [], [], []
    above = 1
    for bit in range(width - 1, -1, -1):
        a_bit = a >> bit & 1
        b_bit = b >> bit & 1
        lt.append(int(not a_bit and b_bit))
        equal.append(int(a_bit == b_bit))
        eq.append(above)
        above &= equal[-1]
    return {"LT": lt, "Equal": equal, "EQ": eq}


def look_behind(a, b, width):
    """lt and eq as the look-behind comparator forms them from its rows."""
    table = rows(a, b, width)
    lt = int(any(l and e for l, e in zip(table["LT"], table["EQ"])))
    eq = table["EQ"][-1] & table["Equal"][-1]
    return {"lt": lt, "eq": eq, "gt": int(not (lt or eq))}
