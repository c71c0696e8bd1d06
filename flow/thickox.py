"""Only thick oxide: every device of a cell is an sg13_hv_* device, in the extracted netlist
and in the hand-written schematic (CDL). Netlists are read with KLayout's SPICE reader;
X cards that call a model (no .subckt of that name in the file) and M/R/C/D/Q cards are all
devices. Cells of the file's own hierarchy are followed (their devices count for the cell).

usage: thickox.py [--exceptions FILE] CELL NETLIST...

Exceptions (the level shifters' low-voltage side): FILE lists, one per line,
    <cell> <device> <model>
(# starts a comment); <device> is the card name as written in the netlist (X0 in the
extracted lvs.spice, XMP1 in the CDL: list both), <subckt>/<name> for a device inside a
.subckt the cell calls. A listed device may have that model (and only that one); every
exception used is printed. An entry that matches no device of the netlists is an error,
so a stale list fails too. Default FILE: tech/thickox_exceptions.txt.
Prints "THICKOX <cell>: PASS ..." or "THICKOX <cell>: FAIL ..." (exit 1).
"""
import os, re, sys
import klayout.db as db


def die(msg):
    print(f"thickox: {msg}", file=sys.stderr); sys.exit(2)


# the model prefix of a thick-oxide device; a cell may hold MAX_THIN other devices beyond
# its listed exceptions (the verdict; tests/gates.py calls oxide() with device lists)
THICK = 'sg13_hv_'
MAX_THIN = 0


def oxide(cell, devs, exc, f):
    """devices [(name, model)] of cell in netlist f against the exceptions [(cell, device, model)]:
    (thin devices not excepted, exceptions used, exceptions that matched a device)"""
    bad, used = [], []
    for name, model in devs:
        if model.startswith(THICK):
            continue
        if any(x[0] == cell and x[1].lower() == name.lower() and x[2].lower() == model for x in exc):
            used.append(f"{name} {model} in {os.path.basename(f)}")
            continue
        bad.append(f"{name} is {model} ({f})")
    matched = {x for x in exc if x[0] == cell and
               any(d[0].lower() == x[1].lower() and d[1] == x[2].lower() for d in devs)}
    return bad, used, matched


def stale(cell, exc, matched, exfile, nets):
    """a listed exception of the cell must name a device of one of the netlists"""
    return [f"exception '{' '.join(x)}' ({exfile}) matches no device in " + ", ".join(nets)
            for x in exc if x[0] == cell and x not in matched]


def passes(bad):
    return len(bad) <= MAX_THIN


class Reader(db.NetlistSpiceReaderDelegate):
    """records every device card as (circuit, name, model); a device is kept as a generic
    4-terminal device so the reader does not need the model library"""
    def start(self, netlist):
        self.found = []

    def wants_subcircuit(self, name):
        # X cards naming something that is not defined as .subckt in the file are devices
        return name.upper() not in self.subckts

    def parse_element(self, s, element):
        # two-terminal cards with a model name and no value (R1 a b rppd w=.. l=..)
        if element in ('R', 'C', 'L', 'D'):
            toks = [t for t in s.split() if '=' not in t]
            if len(toks) >= 3 and not re.match(r'^[-+.0-9]', toks[2]):
                d = db.ParseElementData()
                d.net_names = toks[:2]; d.model_name = toks[2]; d.value = 0.0
                return d
        return super().parse_element(s, element)

    def element(self, circuit, el, name, model, value, nets, params):
        if el == 'X' and model.upper() in self.subckts:
            return super().element(circuit, el, name, model, value, nets, params)
        self.found.append((circuit.name, el + name, model.lower()))
        cls = circuit.netlist().device_class_by_name('DEV')
        if cls is None:
            cls = db.DeviceClass(); cls.name = 'DEV'
            circuit.netlist().add(cls)
        circuit.create_device(cls, name)
        return True


def main():
    args = sys.argv[1:]
    exfile = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'tech', 'thickox_exceptions.txt')
    if args[:1] == ['--exceptions']:
        if len(args) < 2:
            die("--exceptions needs a file")
        exfile, args = args[1], args[2:]
    if len(args) < 2:
        die("usage: thickox.py [--exceptions FILE] CELL NETLIST...")
    cell, nets = args[0], args[1:]
    for f in nets + [exfile]:
        if not os.path.isfile(f):
            die(f"no such file: {f}")

    exc = []
    for ln, line in enumerate(open(exfile), 1):
        line = line.split('#', 1)[0].split()
        if not line:
            continue
        if len(line) != 3:
            die(f"{exfile}:{ln}: expected '<cell> <device> <model>'")
        exc.append(tuple(line))

    bad, used, ndev, matched = [], [], 0, set()
    for f in nets:
        text = open(f).read()
        dl = Reader()
        # subcircuits defined in the file (these are hierarchy, not devices)
        dl.subckts = {m.upper() for m in re.findall(r'^\s*\.subckt\s+(\S+)', text, re.I | re.M)}
        n = db.Netlist()
        try:
            n.read(f, db.NetlistSpiceReader(dl))
        except RuntimeError as e:
            die(f"{f}: cannot read: {str(e).splitlines()[0]}")
        if not n.circuit_by_name(cell):
            print(f"THICKOX {cell}: FAIL no .subckt {cell} in {f}"); sys.exit(1)
        # devices of the cell and of the circuits below it
        below = {cell.upper()}
        stack = [n.circuit_by_name(cell)]
        while stack:
            c = stack.pop()
            for sc in c.each_subcircuit():
                r = sc.circuit_ref()
                if r.name.upper() not in below:
                    below.add(r.name.upper()); stack.append(r)
        # a device below the cell is named <subckt>/<name>
        devs = [(c, name if c.upper() == cell.upper() else f"{c}/{name}", m)
                for c, name, m in dl.found if c.upper() in below]
        ndev += len(devs)
        b, u, m = oxide(cell, [(name, model) for circ, name, model in devs], exc, f)
        bad += b; used += u; matched |= m
    # a listed exception must name a device of one of the netlists (a stale entry fails)
    bad += stale(cell, exc, matched, exfile, nets)

    note = f"; exceptions used ({exfile}): " + ", ".join(used) if used else ""
    if not passes(bad):
        print(f"THICKOX {cell}: FAIL " + "; ".join(bad) + note); sys.exit(1)
    print(f"THICKOX {cell}: PASS {ndev} devices in {len(nets)} netlists, all sg13_hv_*" + (" but the listed exceptions" if used else "") + note)


if __name__ == '__main__':
    main()
