import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = KIT / "spice" / "sg13g2_stdcell.spice"

# Same ports, in the same order, as the d_cosim view in blocks/sd_ctrl.spice
INPUTS = ["clk", "pd", "test", "q", "trim_in0", "trim_in1", "trim_in2", "trim_in3"]
OUTPUTS = ["dout", "ready", "trim0", "trim1", "trim2", "trim3"]


def synthesise(design, folder):
    netlist = folder / "sd_ctrl_gates.json"
    script = "; ".join([
        f"read_slang {design}",
        "hierarchy -top sd_ctrl",
        "synth -top sd_ctrl -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"tee -o {folder / 'sd_ctrl_gates.stat'} stat -liberty {LIBERTY}",
        f"write_json {netlist}",
    ])
    log = folder / "sd_ctrl_gates.yosys.log"
    # Yosys's abc can hang where TERM is unset and TMPDIR is long, as in CI.
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True, env=environment)
    if done.returncode:
        sys.exit("yosys failed, see %s\n%s" % (log, done.stderr[-2000:]))
    return json.loads(netlist.read_text())["modules"]["sd_ctrl"]


def kit_ports():
    text = CELLS.read_text()
    return {name: ports.split() for name, ports in re.findall(r"(?im)^\.subckt\s+(sg13g2_\w+)\s+(.*)$", text)}


def bit_names(module):
    """A node name for every bit, from the port or the most readable net name that holds it."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = name + (str(index) if len(bits) > 1 else "")
            # Outputs leave through kit buffers, so the logic drives the inner node.
            names[bit] = ("n" + node) if port["direction"] == "output" else node
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "", name) + (str(index) if len(net["bits"]) > 1 else "")
    # Yosys's own nets are numbered
    for bit in sorted({bit for cell in module["cells"].values() for bits in cell["connections"].values() for bit in bits if isinstance(bit, int)}):
        names.setdefault(bit, "net%d" % bit)
    return names


def spice(module):
    ports = kit_ports()
    names = bit_names(module)
    if sorted(names[bit] for bit in names if names[bit] in INPUTS) != sorted(INPUTS):
        sys.exit("the synthesised sd_ctrl has ports %s" % " ".join(module["ports"]))
    used = set(names.values())
    if not {"n" + node for node in OUTPUTS} <= used:
        sys.exit("the synthesised sd_ctrl has ports %s" % " ".join(module["ports"]))
    if len(used) != len(names):
        sys.exit("two bits of the synthesised netlist took the same node name")

    lines = [".subckt sd_ctrl " + " ".join(INPUTS + OUTPUTS) + " vdd vss", "", "* CELLS"]
    count = {}
    for name, cell in sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0])):
        kind = cell["type"]
        if kind not in ports:
            sys.exit("%s is no cell of %s" % (kind, CELLS))
        nodes = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit("pin %s of %s (%s) is open or tied to a constant" % (pin, name, kind))
            nodes.append(names[bits[0]])
        count[kind] = count.get(kind, 0) + 1
        lines.append("x%s_%d %s %s" % (kind.replace("sg13g2_", ""), count[kind], " ".join(nodes), kind))

    lines += ["", "* OUTPUT BUFFERS"]
    lines += ["xbuf_%s %s n%s vdd vss sg13g2_buf_1" % (node, node, node) for node in OUTPUTS]
    lines += ["", ".ends sd_ctrl", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="sd_ctrl on the kit's standard cells, as a SPICE subcircuit")
    parser.add_argument("--design", type=Path, default=HERE / "sd_ctrl.sv")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()
    for path in (LIBERTY, CELLS):
        if not path.is_file():
            sys.exit("missing %s" % path)

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    module = synthesise(arguments.design.resolve(), arguments.output.parent.resolve())
    arguments.output.write_text(spice(module))


if __name__ == "__main__":
    main()
