"""A small Liberty reader: groups, simple and complex attributes.

parse(text) -> Group("library", [name], attrs, children).  Values stay strings; table() turns a
values("...") attribute into a list of float rows.  Raises ValueError with a line number on text
it cannot read.
"""
import re

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise ValueError(f"{self.kind}({self.name}): {len(g)} {kind}({name or ''}) groups, expected 1")
        return g[0]

    def get(self, key, default=None):
        v = self.attrs.get(key, default)
        return v

    def table(self, key="values"):
        v = self.attrs[key]
        rows = v if isinstance(v, list) else [v]
        return [[float(x) for x in r.replace("\\", " ").split(",") if x.strip()] for r in rows]

    def index(self, n):
        return [float(x) for x in self.attrs[f"index_{n}"][0].split(",")]


def _tokens(text):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at line {line}: {text[pos:pos + 30]!r}")
        line += text.count("\n", pos, m.end())
        pos = m.end()
        comment, string, punct, cont, word = m.groups()
        if comment or cont:
            continue
        if string is not None:
            yield ("str", string[1:-1], line)
        elif punct is not None:
            yield ("p", punct, line)
        elif word is not None:
            yield ("w", word, line)


def parse(text):
    toks = list(_tokens(text))
    i = 0

    def expect(val):
        nonlocal i
        if i >= len(toks) or toks[i][1] != val:
            where = toks[i][2] if i < len(toks) else "end"
            raise ValueError(f"liberty: expected '{val}' at line {where}")
        i += 1

    def statement(parent):
        nonlocal i
        kind, name, line = toks[i]
        if kind != "w":
            raise ValueError(f"liberty: unexpected '{name}' at line {line}")
        i += 1
        if toks[i][1] == ":":
            i += 1
            val, start = [], toks[i][2]
            while i < len(toks) and toks[i][1] not in (";", "}") and (not val or toks[i][2] == start):
                val.append(toks[i][1])
                i += 1
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            parent.attrs[name] = " ".join(val)
            return
        expect("(")
        args = []
        while toks[i][1] != ")":
            if toks[i][1] != ",":
                args.append(toks[i][1])
            i += 1
        expect(")")
        if i < len(toks) and toks[i][1] == "{":
            i += 1
            g = Group(name, args)
            while toks[i][1] != "}":
                statement(g)
            i += 1
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            prev = parent.attrs.get(name)
            val = args if len(args) != 1 else [args[0]]
            if name in ("values", "index_1", "index_2", "index_3"):
                parent.attrs[name] = args
            elif prev is None:
                parent.attrs[name] = val if len(val) > 1 else val[0]
            else:
                parent.attrs[name] = (prev if isinstance(prev, list) else [prev]) + val

    root = Group("<root>", [])
    while i < len(toks):
        statement(root)
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise ValueError("liberty: no single library group")
    return root.groups[0]


def read(path):
    with open(path) as f:
        return parse(f.read())
