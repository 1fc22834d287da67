#!/usr/bin/env python3
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Each instance takes its pins in the order of the kit's own .subckt line (read from the kit's
SPICE library); VPWR and VPB go to the supply port VDD, VGND and VNB to VSS. Bus bits that
splitnets wrote as NAME_k_ become NAMEk. The subcircuit's port order is given on the command
line and must name exactly the module's ports. Anything the converter cannot read (an assign, a
constant pin, a cell missing from the library, an unconnected pin) stops it with an error.
The D net of each flip-flop whose Q is a module port, unless a port itself, is named PORT_D (RDY_D for RDY), so that a
bench can time a register's next state without a kept net that synthesis would duplicate.

With two more arguments the cells come from their extracted layouts and the nets carry
estimated wire loads, as the specification asks of a schematic: EXTRACTED is a folder of
CELL.spice netlists that Magic wrote from the kit's cell layouts (scripts/extract_hd.tcl), with
junction areas and the cells' own wiring capacitance; each is written into OUT renamed
hdx__CELL (so that nothing takes it for the kit's plain cell), and each instance takes its pins
in that netlist's order. LIB is the kit's Liberty file: every net but the supplies gets a
capacitor to VSS of the library's default wire-load model, capacitance per micron times the
model's length for the net's fanout (the input pins on it, one more for an output port; past
the table's last fanout, its last length plus slope per added fanout).

usage: v2spice.py GATES.v KIT.spice "PORT PORT ..." OUT.spice [EXTRACTED LIB [NAME]]
(NAME: the subcircuit's name, seq unless given)
"""
import os
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}


def wire_load(lib_text):
    """The Liberty's default wire-load model as a function of fanout giving farads."""
    m = re.search(r'default_wire_load\s*:\s*"?(\w+)"?', lib_text)
    if not m:
        raise ValueError("the library names no default_wire_load")
    b = re.search(r'wire_load\s*\(\s*"?' + m.group(1) + r'"?\s*\)\s*\{(.*?)\}', lib_text, flags=re.S)
    if not b:
        raise ValueError(f"the library has no wire_load {m.group(1)}")
    body = b.group(1)
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?', lib_text)
    scale = {"pf": 1e-12, "ff": 1e-15}
    if not unit or unit.group(2).lower() not in scale:
        raise ValueError("the library's capacitive_load_unit is not understood")
    c_unit = float(unit.group(1)) * scale[unit.group(2).lower()]
    try:
        cap = float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", body).group(1))
        slope = float(re.search(r"\bslope\s*:\s*([0-9.eE+-]+)", body).group(1))
    except AttributeError:
        raise ValueError(f"wire_load {m.group(1)}: capacitance or slope missing") from None
    table = {int(f): float(l) for f, l in
             re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", body)}
    if not table:
        raise ValueError(f"wire_load {m.group(1)}: no fanout_length")
    last = max(table)

    def farads(fanout):
        if fanout in table:
            length = table[fanout]
        elif fanout > last:
            length = table[last] + slope * (fanout - last)
        else:
            raise ValueError(f"wire_load {m.group(1)}: no length for fanout {fanout}")
        return cap * length * c_unit
    return farads


def extracted_cell(cell, text):
    """(pins, subcircuit text renamed hdx__SHORT) of a Magic netlist of one kit cell."""
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)\n(.*?)^\.ends", text,
                  flags=re.S | re.M | re.I)
    if not m:
        raise ValueError(f"the extracted netlist of {cell} holds no .subckt {cell}")
    pins = m.group(1).split()
    body = m.group(2)
    if not re.search(r"^X\S*\s.*\bsky130_fd_pr__", body, flags=re.M):
        raise ValueError(f"the extracted netlist of {cell} holds no transistor")
    for line in body.splitlines():
        if line.startswith("X") and " ad=" not in line:
            raise ValueError(f"{cell}: a transistor without junction areas: {line[:60]!r}")
    name = local_name(cell)
    return pins, f".subckt {name} {' '.join(pins)}\n{body}.ends {name}\n"


def local_name(cell):
    return "hdx__" + cell.split("__", 1)[-1]


def kit_ports(spice_text):
    """Map each .subckt name of the kit library to its list of pins."""
    ports = {}
    lines = spice_text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def net_name(name):
    name = name.strip().lstrip("\\")
    m = re.fullmatch(r"([A-Za-z][A-Za-z0-9]*)_(\d+)_", name)
    if m:
        return m.group(1) + m.group(2)
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise ValueError(f"net name not understood: {name!r}")
    return name


def parse_module(text):
    """Return (module ports, [(cell, instance, {pin: net})])."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if not m:
        raise ValueError("no module found")
    ports = [net_name(p) for p in m.group(2).replace("\n", " ").split(",") if p.strip()]
    body = m.group(3)
    if re.search(r"\bassign\b", body):
        raise ValueError("the netlist holds an assign: insert buffers in synthesis")
    cells = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|inout|wire)\b", stmt):
            continue
        c = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", stmt, flags=re.S)
        if not c:
            raise ValueError(f"statement not understood: {stmt[:60]!r}")
        pins = {}
        for p in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", c.group(3)):
            if not p.group(2).strip():
                raise ValueError(f"{c.group(2)}: pin {p.group(1)} unconnected")
            if "'" in p.group(2):
                raise ValueError(f"{c.group(2)}: pin {p.group(1)} tied to a constant")
            pins[p.group(1)] = net_name(p.group(2))
        cells.append((c.group(1), c.group(2).lstrip("\\"), pins))
    return ports, cells


def convert(verilog, kit_spice, order, subckt="seq", extracted=None, wire=None):
    """extracted: {cell: Magic netlist text} or None; wire: fanout -> farads or None."""
    ports, cells = parse_module(verilog)
    kit = kit_ports(kit_spice)
    ext = {}
    if extracted is not None:
        for cell in sorted({c for c, _, _ in cells}):
            if cell not in extracted:
                raise ValueError(f"no extracted netlist of {cell}")
            pins, text = extracted_cell(cell, extracted[cell])
            if cell in kit and sorted(pins) != sorted(kit[cell]):
                raise ValueError(f"{cell}: extracted pins {pins} are not the kit's {kit[cell]}")
            ext[cell] = (pins, text)
    if sorted(ports) != sorted(order):
        raise ValueError(f"port order {order} does not match the module's ports {ports}")
    # the D net of each flip-flop that drives a port: PORT_D (a generated net only)
    alias = {}
    for cell, inst, pins in cells:
        if cell.startswith("sky130_fd_sc_hd__df") and pins.get("Q") in ports and "D" in pins:
            d = pins["D"]
            if d in ports:
                continue  # a port already has its name
            if d in alias:
                raise ValueError(f"{inst}: D net {d} feeds two flip-flops")
            alias[d] = pins["Q"] + "_D"
    taken = {n for _, _, pins in cells for n in pins.values()} | set(ports)
    clash = set(alias.values()) & taken
    if clash:
        raise ValueError(f"net names {sorted(clash)} already used")
    cells = [(c, i, {p: alias.get(n, n) for p, n in pins.items()}) for c, i, pins in cells]
    head = f"* {subckt}: generated by scripts/v2spice.py from the Yosys gate netlist; do not edit"
    if ext:
        head += ("\n* cells from their extracted layouts (hdx__*, junction areas and wiring),"
                 " nets with the Liberty's default wire load")
    out = [head, f".subckt {subckt} {' '.join(order)} VDD VSS"]
    names = set()
    for cell, inst, pins in cells:
        if cell not in kit:
            raise ValueError(f"{inst}: cell {cell} is not in the kit library")
        nets = []
        for pin in (ext[cell][0] if cell in ext else kit[cell]):
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in pins:
                nets.append(pins[pin])
            else:
                raise ValueError(f"{inst}: pin {pin} of {cell} is not connected")
        extra = set(pins) - set(kit[cell])
        if extra:
            raise ValueError(f"{inst}: pins {sorted(extra)} are not pins of {cell}")
        # a generate block's instance (g_tq[0].u_d) becomes g_tq_0_u_d: ngspice reads a dot
        # in an instance name as a level of hierarchy
        name = "x" + re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", inst)).strip("_")
        if name in names:
            raise ValueError(f"{inst}: instance name {name} is used twice")
        names.add(name)
        out.append(f"{name} {' '.join(nets)} {local_name(cell) if cell in ext else cell}")
    if wire is not None:
        fanout = {}
        for cell, inst, pins in cells:
            for pin, net in pins.items():
                if pin not in OUTPUT_PINS:
                    fanout[net] = fanout.get(net, 0) + 1
        outputs = {p for p in ports if any(pins.get(q) == p for _, _, pins in cells
                                           for q in OUTPUT_PINS)}
        for p in outputs:
            fanout[p] = fanout.get(p, 0) + 1
        for net in sorted(fanout):
            if fanout[net] > 0:
                out.append(f"cw_{net} {net} VSS {wire(fanout[net]) * 1e15:.4g}f")
    out.append(f".ends {subckt}")
    for cell in sorted(ext):
        out.append(ext[cell][1].rstrip("\n"))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (5, 7, 8):
        sys.exit(__doc__)
    with open(argv[1]) as f:
        verilog = f.read()
    with open(argv[2]) as f:
        kit = f.read()
    extracted = wire = None
    try:
        if len(argv) >= 7:
            extracted = {}
            for name in os.listdir(argv[5]):
                if name.endswith(".spice"):
                    with open(os.path.join(argv[5], name)) as f:
                        extracted[name[:-len(".spice")]] = f.read()
            with open(argv[6]) as f:
                wire = wire_load(f.read())
        name = argv[7] if len(argv) == 8 else "seq"
        text = convert(verilog, kit, argv[3].split(), subckt=name, extracted=extracted,
                       wire=wire)
    except ValueError as e:
        sys.exit(f"v2spice: {e}")
    with open(argv[4], "w") as f:
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
