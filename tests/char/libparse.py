"""A small Liberty reader for the checks (written apart from the characterizer on purpose).

parse(path) -> Group.  A Group has kind, args, simple attributes (name -> value text),
complex attributes (name -> list of arg lists) and child groups, in file order.
"""
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}          # simple: name -> str
        self.complex = {}        # name -> [args, ...]
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def one(self, kind, name=None):
        got = self.find(kind, name)
        if len(got) != 1:
            raise ValueError(f"{self.kind}({self.name()}): want one {kind}"
                             f"{'(' + name + ')' if name else ''}, found {len(got)}")
        return got[0]

    def num(self, attr):
        if attr not in self.attrs:
            raise ValueError(f"{self.kind}({self.name()}): no attribute {attr}")
        return float(self.attrs[attr])

    def walk(self, path=()):
        """Yield (path, group) for this group and every group below it."""
        here = path + (f"{self.kind}({','.join(self.args)})",)
        yield here, self
        for g in self.groups:
            yield from g.walk(here)


def _unq(t):
    return t[1:-1] if t.startswith('"') else t


def numbers(text):
    """'"0.1, 0.2", "0.3"' style argument lists to a flat or nested float list."""
    return [float(x) for x in re.split(r"[,\s]+", text.strip()) if x]


def table(g):
    """(index_1, index_2, values[row][col]) of a table group."""
    i1 = numbers(g.complex["index_1"][0][0])
    i2 = numbers(g.complex["index_2"][0][0]) if "index_2" in g.complex else None
    rows = [numbers(r) for r in g.complex["values"][0]]
    return i1, i2, rows


def parse_text(text, where="<text>"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise ValueError(f"{where}: expected '{t}', got '{got}'")
        pos += 1

    def args():
        nonlocal pos
        expect("(")
        out = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                out.append(_unq(toks[pos]))
            pos += 1
        pos += 1
        return out

    def body(group):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                group.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                a = args()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, a)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    group.complex.setdefault(name, []).append(a)
            else:
                raise ValueError(f"{where}: unexpected '{toks[pos]}' after '{name}'")

    root = Group("file", [])
    body(root)
    if pos != len(toks):
        raise ValueError(f"{where}: trailing text at '{toks[pos]}'")
    libs = root.find("library")
    if len(libs) != 1:
        raise ValueError(f"{where}: want one library group, found {len(libs)}")
    return libs[0]


def parse(path):
    with open(path) as f:
        return parse_text(f.read(), path)
