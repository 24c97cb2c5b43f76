#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# seq2spice.py: mapped sequencer to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------------------------------
# seq2spice.py MAPPED.json KIT_CELLS.spice OUT.spice COMMAND...
# Pins are connected by name against the kit's own .subckt line of each cell (inputs, VGND VNB VPB
# VPWR, outputs), never the Liberty's or the Verilog's order. It fails with no output file on what it
# cannot write as kit cells: a cell the kit lacks, an open or unknown pin, a constant on a pin (hilomap
# must have made tie cells), an undriven output, or two ports on one net (insbuf must have made a
# buffer).
import json
import re
import sys

TOP = "retreg_seq"
PORTS = ["VDD", "VSS", "CLK", "PD", "HANDOFF", "EN_BIAS", "EN_AMP", "EN_SS", "RAMP_RST",
         "HDR_B", "EN_BLD", "READY"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def fail(msg):
    sys.stderr.write("seq2spice: " + msg + "\n")
    sys.exit(1)


def kit_subckts(path):
    """Pin lists of every .subckt in the kit's cell netlist (continuation lines joined)."""
    pins = {}
    lines = open(path).read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    return pins


def spice_name(name):
    """A net name ngspice takes: Yosys's escaped names such as \\cnt_q[3] become cnt_q_3."""
    name = name.lstrip("\\")
    name = re.sub(r"[\[\]]", "_", name).strip("_")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    if len(sys.argv) < 5:
        fail("usage: seq2spice.py MAPPED.json KIT_CELLS.spice OUT.spice COMMAND...")
    jpath, kpath, opath = sys.argv[1:4]
    command = " ".join(sys.argv[4:])
    kit = kit_subckts(kpath)
    design = json.load(open(jpath))
    if TOP not in design["modules"]:
        fail("no module %s in %s" % (TOP, jpath))
    mod = design["modules"][TOP]

    # net names: a port's own name first, then the shortest public name, then n<bit>
    names = {}
    port_of_bit = {}
    for pname, p in mod["ports"].items():
        if len(p["bits"]) != 1:
            fail("port %s is %d bits wide; the subcircuit has one-bit ports" % (pname, len(p["bits"])))
        b = p["bits"][0]
        if isinstance(b, str):
            fail("port %s is the constant %s: no tie cell was made" % (pname, b))
        if b in port_of_bit:
            fail("ports %s and %s are one net: no buffer was made" % (port_of_bit[b], pname))
        port_of_bit[b] = pname
        names[b] = pname
    for nname, n in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), len(kv[0]))):
        if n.get("hide_name", 0):
            continue
        for k, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in names:
                names[b] = spice_name(nname if len(n["bits"]) == 1 else "%s[%d]" % (nname, k))

    def cell_dir(ctype, pin):
        # pin directions of the kit's cells, from the Liberty black boxes Yosys wrote beside the design
        m = design["modules"].get(ctype, {})
        return m.get("ports", {}).get(pin, {}).get("direction")

    def net(b):
        if isinstance(b, str):
            fail("constant %s on a cell pin: no tie cell was made" % b)
        return names.setdefault(b, "n%d" % b)

    expect = set(PORTS) - {"VDD", "VSS"}
    if set(mod["ports"]) != expect:
        fail("ports of %s are %s, expected %s" % (TOP, sorted(mod["ports"]), sorted(expect)))

    out = []
    driven = set()
    counts = {}
    for iname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            fail("cell %s (%s) is not in the kit's SPICE" % (iname, ctype))
        conn = cell["connections"]
        row = []
        for pin in kit[ctype]:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
            elif pin in conn:
                if len(conn[pin]) != 1:
                    fail("pin %s of %s is %d bits" % (pin, iname, len(conn[pin])))
                row.append(net(conn[pin][0]))
            elif cell_dir(ctype, pin) == "output":
                # an output left open, e.g. the unused half of a conb_1 tie cell
                row.append(spice_name("nc_%s_%s" % (iname.split("$")[-1], pin)))
            else:
                fail("pin %s of %s (%s) is unconnected" % (pin, iname, ctype))
        extra = set(conn) - set(kit[ctype])
        if extra:
            fail("pins %s of %s are not on the kit's %s" % (sorted(extra), iname, ctype))
        for pin, d in cell.get("port_directions", {}).items():
            if d == "output":
                driven.update(b for b in conn[pin] if isinstance(b, int))
        counts[ctype] = counts.get(ctype, 0) + 1
        if iname.startswith("$"):
            # Yosys's own names carry its source line numbers: name the instance for the cell and
            # the net it drives instead (one driver a net, so the name is unique)
            outs = [pin for pin, d in cell.get("port_directions", {}).items() if d == "output"]
            iname = "%s_%s" % (ctype.replace("sky130_fd_sc_hd__", ""),
                               "_".join(net(conn[pin][0]) for pin in sorted(outs)))
        out.append((spice_name(iname), "X%s %s %s" % (spice_name(iname), " ".join(row), ctype)))

    for pname, p in mod["ports"].items():
        if p["direction"] == "output" and p["bits"][0] not in driven:
            fail("output %s is driven by no cell" % pname)

    head = [
        "* Generated file, do not edit: written by scripts/seq2spice.py from rtl/retreg_seq.sv,",
        "* by the command: %s" % command,
        "* retreg_seq: the sequencer as instances of the kit's sky130_fd_sc_hd cells, connected by",
        "* pin name against the kit's .subckt lines. The kit's cell netlist is not included here:",
        "* the deck or the sign-off includes libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.",
        "* Cells: %d, of which flip-flops %d." % (
            sum(counts.values()),
            sum(v for k, v in counts.items() if re.search(r"__(df|sdf|edf)", k))),
    ]
    for ctype in sorted(counts):
        head.append("*   %3d %s" % (counts[ctype], ctype))
    if len(set(n for n, _ in out)) != len(out):
        fail("two instances got one name")
    body = [line for _, line in sorted(out)]
    # Estimated wire loads: the sequencer is not drawn yet, so each signal net gets an explicit
    # capacitor to VSS of 2 fF plus 1 fF for each cell pin on it (a net of a block this small spans
    # a few tens of um of met1/met2 at roughly 0.1 fF/um, plus the pins' own wiring).
    pins = {}
    for _, line in out:
        for n in line.split()[1:-1]:
            if n not in ("VDD", "VSS"):
                pins[n] = pins.get(n, 0) + 1
    body.append("* estimated wire loads (not drawn yet): 2 fF + 1 fF a cell pin")
    for n in sorted(pins):
        body.append("CW_%s %s VSS %gf" % (n, n, 2 + pins[n]))
    text = "\n".join(head) + "\n\n.subckt %s %s\n" % (TOP, " ".join(PORTS)) + "\n".join(body) + "\n.ends %s\n" % TOP
    with open(opath, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
