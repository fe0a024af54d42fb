"""Arrangement descriptions (build/gds/<top>.place) and the schematic views built from them.

Format (written by the generator beside each arrangement GDS; see flow/signoff/README.md):
    # comment
    top  <name> <width_nm> <height_nm>
    inst <name> <cell> <x_nm> <y_nm> <orient>   lower-left corner of the placed boundary; DEF
                                                orientation N S FN FS E W FE FW
    conn <inst> <pin> <net>                     every pin of every instance, exactly once
    port <net>                                  a top-level pin (label in the top cell), in order

Usage:
    place.py spice PLACE CDL OUT   the CDL text plus a wrapper .SUBCKT <top> <ports> whose
                                   X lines connect each instance in the cell's port order
    place.py verilog PLACE CDL OUT a Verilog module <top> instancing each logic cell by name
                                   (supply and body pins left to the model)
Every error names the file and line (exit 2).
"""
import os
import re
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402
from scripts.upduo.spice import logical_lines as spice_lines  # noqa: E402  (the one SPICE reader)

ORIENTS = ("N", "S", "FN", "FS", "E", "W", "FE", "FW")
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_INT = re.compile(r"^-?\d+$")


class Placement:
    def __init__(self, path):
        self.path = path
        self.top = None
        self.size = None
        self.insts = []          # (name, cell, x_nm, y_nm, orient)
        self.conns = {}          # inst -> {pin: net}
        self.ports = []
        self._read()

    def _err(self, n, msg):
        raise ValueError(f"{self.path}:{n}: {msg}")

    def _read(self):
        if not os.path.isfile(self.path):
            raise FileNotFoundError(f"no placement file '{self.path}'")
        cells = {}
        with open(self.path) as f:
            for n, raw in enumerate(f, 1):
                f_ = raw.split("#", 1)[0].split()
                if not f_:
                    continue
                kind, args = f_[0], f_[1:]
                if kind == "top":
                    if self.top is not None:
                        self._err(n, "second 'top' record")
                    if len(args) != 3 or not _NAME.match(args[0]) or not all(_INT.match(a) for a in args[1:]):
                        self._err(n, f"malformed top record: {raw.strip()}")
                    self.top, self.size = args[0], (int(args[1]), int(args[2]))
                elif kind == "inst":
                    if len(args) != 5 or not _NAME.match(args[0]) or not _NAME.match(args[1]) \
                            or not _INT.match(args[2]) or not _INT.match(args[3]):
                        self._err(n, f"malformed inst record: {raw.strip()}")
                    if args[4] not in ORIENTS:
                        self._err(n, f"unknown orientation '{args[4]}' (one of {' '.join(ORIENTS)})")
                    if args[0] in cells:
                        self._err(n, f"instance '{args[0]}' defined twice")
                    cells[args[0]] = args[1]
                    self.insts.append((args[0], args[1], int(args[2]), int(args[3]), args[4]))
                    self.conns[args[0]] = {}
                elif kind == "conn":
                    if len(args) != 3 or not all(_NAME.match(a) for a in args):
                        self._err(n, f"malformed conn record: {raw.strip()}")
                    inst, pin, net = args
                    if inst not in cells:
                        self._err(n, f"conn names unknown instance '{inst}'")
                    if pin in self.conns[inst]:
                        self._err(n, f"pin {inst}.{pin} connected twice")
                    self.conns[inst][pin] = net
                elif kind == "port":
                    if len(args) != 1 or not _NAME.match(args[0]):
                        self._err(n, f"malformed port record: {raw.strip()}")
                    if args[0] in self.ports:
                        self._err(n, f"port '{args[0]}' listed twice")
                    self.ports.append(args[0])
                else:
                    self._err(n, f"unknown record '{kind}' (top inst conn port)")
        if self.top is None:
            raise ValueError(f"{self.path}: no 'top' record")
        if not self.insts:
            raise ValueError(f"{self.path}: no 'inst' records")
        nets = {net for m in self.conns.values() for net in m.values()}
        for p in self.ports:
            if p not in nets:
                raise ValueError(f"{self.path}: port '{p}' is on no instance pin")

    def check_against(self, subckts):
        """Every instance's cell is a known subckt and each of its pins is connected once."""
        for name, cell, *_ in self.insts:
            if cell not in subckts:
                raise ValueError(f"{self.path}: instance '{name}' of unknown cell '{cell}'")
            want, got = subckts[cell], self.conns[name]
            missing = [p for p in want if p not in got]
            extra = [p for p in got if p not in want]
            if missing or extra:
                raise ValueError(f"{self.path}: instance '{name}' ({cell}): "
                                 f"unconnected pins {missing or '-'}, unknown pins {extra or '-'}")

    def instances_of(self, cell):
        return [i for i in self.insts if i[1] == cell]


def read_cdl(path):
    """Return (text, subckts, pininfo): subckts[name] = [ports]; pininfo[name] = {port: I/O/P/G}."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no schematic '{path}'")
    with open(path) as f:
        text = f.read()
    subckts, pininfo, cur = {}, {}, None
    for line in spice_lines(text):
        f = line.split()
        if not f:
            continue
        key = f[0].upper()
        if key == ".SUBCKT":
            cur = f[1]
            subckts[cur] = [p for p in f[2:] if "=" not in p]
            pininfo[cur] = {}
        elif key == "*.PININFO" and cur:
            for item in f[1:]:
                pin, _, kind = item.partition(":")
                pininfo[cur][pin] = kind
        elif key == ".ENDS":
            cur = None
    return text, subckts, pininfo


def spice_wrapper(pl, cdl_path):
    text, subckts, _ = read_cdl(cdl_path)
    pl.check_against(subckts)
    if pl.top in subckts:
        raise ValueError(f"{pl.path}: top '{pl.top}' is already a subckt of {cdl_path}")
    out = [text.rstrip("\n"), "",
           f"* Arrangement {pl.top}, built by flow/signoff/place.py from {os.path.basename(pl.path)}",
           f".SUBCKT {pl.top} {' '.join(pl.ports)}"]
    for name, cell, x, y, orient in pl.insts:
        nets = " ".join(pl.conns[name][p] for p in subckts[cell])
        out.append(f"X{name} {nets} {cell}")
    out.append(f".ENDS {pl.top}")
    return "\n".join(out) + "\n"


def verilog_wrapper(pl, cdl_path):
    """Module <top>: inputs/outputs are the ports on logic-cell I/O pins; supplies are left out."""
    _, subckts, pininfo = read_cdl(cdl_path)
    pl.check_against(subckts)
    direction = {}
    for name, cell, *_ in pl.insts:
        for pin, net in pl.conns[name].items():
            kind = pininfo[cell].get(pin)
            if kind == "O":
                direction[net] = "O"          # a net driven by any output is an output
            elif kind == "I":
                direction.setdefault(net, "I")
    ios = [p for p in pl.ports if p in direction]
    out = [f"// Arrangement {pl.top}, built by flow/signoff/place.py from {os.path.basename(pl.path)}",
           f"module {pl.top} ({', '.join(ios)});"]
    for p in ios:
        out.append(f"  {'output' if direction[p] == 'O' else 'input'} {p};")
    internal = sorted({n for n in direction if n not in ios})
    for n in internal:
        out.append(f"  wire {n};")
    for name, cell, *_ in pl.insts:
        pins = [p for p in subckts[cell] if pininfo[cell].get(p) in ("I", "O")]
        if not pins:
            continue                      # taps, fills: no logic
        conn = ", ".join(f".{p}({pl.conns[name][p]})" for p in pins)
        out.append(f"  {cell} {name} ({conn});")
    out.append("endmodule")
    return "\n".join(out) + "\n", ios, direction


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "spice":
            text = spice_wrapper(Placement(argv[2]), argv[3])
            out = argv[4]
        elif len(argv) == 5 and argv[1] == "verilog":
            text = verilog_wrapper(Placement(argv[2]), argv[3])[0]
            out = argv[4]
        else:
            sys.stderr.write("usage: place.py spice PLACE CDL OUT | place.py verilog PLACE CDL OUT\n")
            return 2
    except (ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"place.py: {e}\n")
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(text)
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    kit.guard("place.py")
    sys.exit(main(sys.argv))
