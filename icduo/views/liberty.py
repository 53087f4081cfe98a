"""Liberty reader"""

import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.VERBOSE | re.DOTALL)

SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class LibertyError(Exception):
    pass


class Group:
    """One Liberty group with its attributes and subgroups, in file order"""

    def __init__(self, kind, names, line):
        self.kind = kind
        self.names = names
        self.line = line
        self.attributes = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and name in group.names:
                return group
        return None

    def get(self, attribute, default=None):
        return self.attributes.get(attribute, default)


class Table:
    """A lookup table with its index values and the variables they stand for"""

    def __init__(self, group, library, source):
        self.kind = group.kind
        self.line = group.line
        template = library.child("lu_table_template", group.name) or library.child("power_lut_template", group.name)
        if template is None and group.name not in ("", "scalar"):
            raise LibertyError(f"{source}:{group.line}: {group.kind} uses the template "
                               f"{group.name}, which the library does not define")

        # Take each index from the table, else from its template
        self.variables = []
        self.index = []
        for axis in (1, 2, 3):
            variable = template.get(f"variable_{axis}") if template else None
            values = group.get(f"index_{axis}") or (template.get(f"index_{axis}") if template else None)
            if variable is None and values is None:
                break
            if values is None:
                raise LibertyError(f"{source}:{group.line}: {group.kind} has no index_{axis}")
            self.variables.append(variable or f"index_{axis}")
            self.index.append(numbers(values, source, group.line))

        # Read the rows, one string each
        if "values" not in group.attributes:
            raise LibertyError(f"{source}:{group.line}: {group.kind} has no values")
        rows = [numbers([row], source, group.line) for row in group.get("values")]
        if len(self.index) >= 3:
            raise LibertyError(f"{source}:{group.line}: {group.kind} has three indices, which "
                               "this reader does not take")
        if len(self.index) == 2:
            shape = (len(self.index[0]), len(self.index[1]))
        elif len(self.index) == 1:
            shape = (1, len(self.index[0]))
        else:
            shape = (1, 1)
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            found = ", ".join(str(len(row)) for row in rows)
            raise LibertyError(f"{source}:{group.line}: {group.kind} has rows of {found} values "
                               f"against an index of {shape[0]} by {shape[1]}")
        self.values = rows

    def middle(self):
        """Middle entry, and its point as (variable, index value) pairs"""
        row = (len(self.values) - 1) // 2
        column = (len(self.values[0]) - 1) // 2
        if len(self.index) == 2:
            positions = (row, column)
        elif len(self.index) == 1:
            positions = (column,)
        else:
            positions = ()
        point = [(variable, values[position])
                 for variable, values, position in zip(self.variables, self.index, positions)]
        return self.values[row][column], point


def numbers(texts, source, line):
    found = []
    for text in texts:
        for part in text.replace("\\\n", " ").split(","):
            part = part.strip()
            if not part:
                continue
            try:
                found.append(float(part))
            except ValueError:
                raise LibertyError(f"{source}:{line}: {part!r} is not a number") from None
    return found


def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None and text[position] == '"':
            raise LibertyError(f"{source}:{line}: a string is not closed on its line")
        if match is None:
            snippet = text[position:position + 20].split("\n")[0]
            raise LibertyError(f"{source}:{line}: cannot read {snippet!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("word", "string", "punct"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.peek()[2] if self.peek() else self.tokens[-1][2] if self.tokens else 1
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("the file ends inside a group")
        self.position += 1
        return token

    def expect(self, text):
        kind, value, line = self.take()
        if value != text or kind != "punct":
            self.fail(f"expected '{text}' but found {value!r}", line)

    def value(self):
        kind, value, line = self.take()
        if kind == "word":
            return value
        if kind == "string":
            return value[1:-1].replace("\\\n", "")
        self.fail(f"expected a value but found {value!r}", line)

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(f"expected an attribute or group name but found {name!r}", line)
        _, mark, _ = self.take()

        # Simple attribute, whose ';' may be left out at the end of a line
        if mark == ":":
            parent.attributes[name] = self.value()
            after = self.peek()
            if after and after[1] == ";" and after[0] == "punct":
                self.position += 1
            elif after and after[2] == self.tokens[self.position - 1][2] and after[1] != "}":
                self.fail(f"expected ';' after {name} but found {after[1]!r}", after[2])
            return

        if mark != "(":
            self.fail(f"expected ':' or '(' after {name} but found {mark!r}", line)
        arguments = []
        while self.peek() and self.peek()[1] != ")":
            arguments.append(self.value())
            if self.peek() and self.peek()[1] == ",":
                self.position += 1
            elif self.peek() and self.peek()[1] != ")":
                self.fail(f"expected ',' or ')' in {name} but found {self.peek()[1]!r}")
        self.expect(")")

        # Group, or else complex attribute
        after = self.peek()
        if after and after[1] == "{" and after[0] == "punct":
            self.position += 1
            group = Group(name, arguments, line)
            while self.peek() and self.peek()[1] != "}":
                self.statement(group)
            self.expect("}")
            if self.peek() and self.peek()[1] == ";":
                self.position += 1
            parent.groups.append(group)
        else:
            if after and after[1] == ";":
                self.position += 1
            parent.attributes[name] = arguments

    def library(self):
        top = Group("", [], 1)
        if not self.tokens:
            self.fail("the file is empty", 1)
        self.statement(top)
        if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes:
            self.fail("the file does not start with a library group", 1)
        if self.peek():
            self.fail(f"text after the library group: {self.peek()[1]!r}")
        return top.groups[0]


def parse(text, source="<text>"):
    return Parser(tokenize(text, source), source).library()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no such Liberty file: {path}")
    return parse(path.read_text(encoding="utf-8", errors="replace"), str(path))


def unit(text, scales, what, source):
    """Size of a unit such as "1ns" or (1, pf), in seconds or farads"""
    if isinstance(text, list):
        text = "".join(text)
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match.group(2).lower() not in scales:
        raise LibertyError(f"{source}: cannot read the {what} {text!r}")
    return float(match.group(1)) * scales[match.group(2).lower()]
