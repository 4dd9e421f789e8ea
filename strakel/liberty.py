import math
import re
from dataclasses import dataclass, field

from strakel.errors import StrakelError

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        if default is None:
            raise StrakelError(f"{self.kind} ({self.name}) has no attribute {name}")
        return default

    def has(self, name):
        return any(key == name for key, _ in self.attributes)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            raise StrakelError(f"{self.kind} ({self.name}) has {len(found)} groups {what}, expected 1")
        return found[0]


def _tokens(text, source):
    position = 0
    tokens = []
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise StrakelError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        word = match.group(0)
        if not (word.isspace() or word.startswith("/*") or word.startswith("//") or word == "\\\n"):
            tokens.append((word, line))
        line += word.count("\n")
        position = match.end()
    return tokens


def _unquote(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') else word


def parse(text, source="liberty"):
    tokens = _tokens(text, source)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise StrakelError(f"{source}: ends early{f', expected {expected!r}' if expected else ''}")
        word, line = tokens[position]
        if expected is not None and word != expected:
            raise StrakelError(f"{source}:{line}: expected {expected!r}, found {word!r}")
        position += 1
        return word, line

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def arguments():
        take("(")
        values = []
        current = []
        while True:
            word, line = take()
            if word == ")":
                break
            if word == ",":
                values.append(" ".join(current))
                current = []
            elif word in "{};:(":
                raise StrakelError(f"{source}:{line}: unexpected {word!r} in an argument list")
            else:
                current.append(_unquote(word))
        if current or values:
            values.append(" ".join(current))
        return values

    def body(group):
        take("{")
        while peek() != "}":
            name, line = take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise StrakelError(f"{source}:{line}: unexpected {name!r}")
            if peek() == ":":
                take(":")
                parts = []
                while peek() not in (";", "}", None):
                    word, _ = take()
                    parts.append(_unquote(word))
                if peek() == ";":
                    take(";")
                if not parts:
                    raise StrakelError(f"{source}:{line}: attribute {name} has no value")
                group.attributes.append((name, " ".join(parts)))
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    child = Group(name, values)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.attributes.append((name, values))
            else:
                raise StrakelError(f"{source}:{line}: {name} is neither an attribute nor a group")
        take("}")

    kind, line = take()
    if kind != "library":
        raise StrakelError(f"{source}:{line}: expected library, found {kind!r}")
    top = Group(kind, arguments())
    body(top)
    if position != len(tokens):
        raise StrakelError(f"{source}:{tokens[position][1]}: text after the library group")
    return top


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise StrakelError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


def numbers(text, what="index"):
    try:
        values = [float(part) for part in str(text).replace('"', "").split(",") if part.strip()]
    except ValueError:
        raise StrakelError(f"{what} is not a list of numbers: {text!r}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise StrakelError(f"{what} is not a list of finite numbers: {text!r}")
    return values


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def entry(self, first, second=None):
        row = _position(self.index_1, first, "index_1")
        if not self.index_2:
            if second is not None:
                raise StrakelError("a one-dimensional table has no index_2")
            return self.values[0][row]
        column = _position(self.index_2, second, "index_2")
        return self.values[row][column]

    def interpolate(self, first, second):
        low, high, share = _bracket(self.index_1, first, "index_1")
        if not self.index_2:
            return self.values[0][low] + share * (self.values[0][high] - self.values[0][low])
        left, right, part = _bracket(self.index_2, second, "index_2")

        def along(row):
            return self.values[row][left] + part * (self.values[row][right] - self.values[row][left])

        return along(low) + share * (along(high) - along(low))


def _position(index, value, what):
    for number, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return number
    raise StrakelError(f"{value:g} is not a point of {what} ({', '.join(f'{point:g}' for point in index)})")


def _bracket(index, value, what):
    if len(index) == 1 or value < index[0] * (1 - 1e-9) or value > index[-1] * (1 + 1e-9):
        raise StrakelError(f"{value:g} lies outside {what} ({index[0]:g} to {index[-1]:g})")
    for number in range(len(index) - 1):
        if index[number] <= value <= index[number + 1] or number == len(index) - 2:
            low, high = index[number], index[number + 1]
            return number, number + 1, min(max((value - low) / (high - low), 0.0), 1.0)
    raise StrakelError(f"{value:g} lies outside {what}")


def table(group, library=None):
    templates = {}
    if library is not None:
        for kind in ("lu_table_template", "power_lut_template"):
            for template in library.children(kind):
                templates[template.name] = template

    def index(number):
        for source in (group, templates.get(group.name)):
            if source is None:
                continue
            for key, value in source.attributes:
                if key == f"index_{number}":
                    return numbers(value[0] if isinstance(value, list) else value, f"{group.kind} index_{number}")
        return []

    index_1, index_2 = index(1), index(2)
    if not group.has("values"):
        raise StrakelError(f"{group.kind} has no values")
    rows = [numbers(row, f"{group.kind} values") for row in group.attribute("values")]
    if index_2:
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise StrakelError(f"{group.kind} values are not {len(index_1)} x {len(index_2)}")
    elif len(rows) != 1 or len(rows[0]) != len(index_1):
        raise StrakelError(f"{group.kind} values do not match index_1 of {len(index_1)} points")
    if not index_1:
        raise StrakelError(f"{group.kind} has no index_1")
    return Table(index_1, index_2, rows)
