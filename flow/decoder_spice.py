"""Write the routed decoder (6_final.v) as SPICE calls of the kit's hd cells.

usage: decoder_spice.py 6_final.v CELLS.spice OUT.spice
"""
import re
import sys
from pathlib import Path

PORTS = ("code5 code4 code3 code2 code1 code0 pd "
         "i_ph i_nh i_p0 i_n0 i_d0 i_p1 i_n1 i_d1 i_p2 i_n2 i_d2 i_p3 i_n3 i_d3 "
         "q_ph q_nh q_p0 q_n0 q_d0 q_p1 q_n1 q_d1 q_p2 q_n2 q_d2 q_p3 q_n3 q_d3 "
         "fold2_n fold1_n fold0_n VDD VSS").split()
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PHYSICAL = re.compile(r"__(fill|tapvpwrvgnd)")
INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")


def read_cells(path):
    """Port list and transistor count of every subcircuit in the kit's SPICE."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = [words[2:], 0]
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "XxMm":
            cells[name][1] += 1
    return cells


def read_netlist(path):
    text = Path(path).read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        sys.exit(f"{path}: an assign joins two nets, which no cell call can carry")
    instances = []
    for master, name, body in INSTANCE.findall(text):
        if PHYSICAL.search(master):
            continue
        pins = {pin: net.strip().replace("\\", "") for pin, net in CONNECTION.findall(body)}
        instances.append((master, name, pins))
    return instances


def write(netlist, cells_path, out):
    cells = read_cells(cells_path)
    lines = [f"* written by flow/decoder_spice.py from {Path(netlist).name}",
             f".subckt decoder {' '.join(PORTS)}"]
    transistors = 0
    for master, name, pins in read_netlist(netlist):
        if master not in cells:
            sys.exit(f"{netlist}: {master} is not in {cells_path}")
        ports, count = cells[master]
        nets = []
        for port in ports:
            net = SUPPLIES.get(port) or pins.get(port)
            if net is None:
                sys.exit(f"{netlist}: {name} leaves {port} of {master} open")
            nets.append(net)
        lines.append(f"x{name.strip('_')} {' '.join(nets)} {master}")
        transistors += count
    lines.append(".ends")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(lines) - 3, transistors


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    cells, transistors = write(*sys.argv[1:])
    print(f"{sys.argv[3]}: {cells} cells, {transistors} transistors")
