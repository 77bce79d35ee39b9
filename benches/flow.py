import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import decoder_spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBRARY = KIT / "lib"
SLOW = "sky130_fd_sc_hd__ss_100C_1v60.lib"
COLD = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
PORT_BUFFER = re.compile(r"^\s*sky130_fd_sc_hd__\w+\s+(input|output)\d+\s", re.M)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        fail(f"{command[0]} exited with {status}, see {log}")
    return log.read_text()


def figure(text, name, log):
    found = re.findall(rf"^{name} (\S+)$", text, re.M)
    if not found:
        fail(f"no {name} in {log}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan

    # the timer reports 1e30 when nothing is constrained
    if not abs(value) < 1e6:
        fail(f"{name} in {log} reads {found[-1]}")
    return value


class Design:
    def __init__(self, name, config, sdc, clock, out):
        self.name, self.config, self.sdc, self.clock = name, config, sdc, clock
        self.out = out / name
        self.results = self.out / f"results/sky130hd/{name}/base"
        self.reports = self.out / f"reports/sky130hd/{name}/base"
        self.logs = self.out / f"logs/sky130hd/{name}/base"

    def build(self):
        run([str(ROOT / "flow/run.sh"), str(self.out), str(ROOT / self.config)], self.out.parent / f"{self.name}.log")

    # one corner at a time, as sign-off times it
    def timing(self, corner, library):
        env = dict(os.environ, LIBERTY=str(LIBRARY / library), NETLIST=str(self.results / "6_final.v"),
                   SPEF=str(self.results / "6_final.spef"), SDC=str(ROOT / self.sdc),
                   DESIGN=self.name, CLOCK=self.clock)
        log = self.out / f"timing_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")], log, env)
        if re.search(r"^(Error|Warning)", text, re.M):
            fail(f"the timer complained, see {log}")
        result = {"setup": figure(text, "figure setup_slack", log), "hold": figure(text, "figure hold_slack", log)}
        for kind in ("slew", "capacitance", "fanout"):
            result[kind] = int(figure(text, f"figure {kind}_violations", log))
        print(f"{self.name} {corner}: setup {result['setup']:.3f} ns, hold {result['hold']:.3f} ns")
        return result

    def layout(self):
        drc_report = self.reports / "5_route_drc.rpt"
        route_log = self.logs / "5_2_route.log"
        if not drc_report.is_file() or not route_log.is_file():
            fail(f"no {drc_report} or {route_log}")
        counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
        if not counts:
            fail(f"no final violation count in {route_log}")
        drc = max(len(re.findall(r"violation type", drc_report.read_text())), int(counts[-1]))

        env = dict(os.environ, ODB=str(self.results / "6_final.odb"))
        log = self.out / "layout.log"
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/layout.tcl")], log, env)
        return {"drc": drc, "antenna": int(figure(text, "figure antenna_nets", log)),
                "cells": int(figure(text, "figure cells", log)), "area": figure(text, "figure cell_area", log)}


def violations(layout, *timings):
    electrical = {kind: sum(timing[kind] for timing in timings) for kind in ("slew", "capacitance", "fanout")}
    print(f"violations: {layout['drc']} routing DRC, {layout['antenna']} antenna nets, "
          f"{electrical['slew']} slew, {electrical['capacitance']} capacitance, {electrical['fanout']} fanout")
    return layout["drc"] + layout["antenna"] + sum(electrical.values())


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing or not os.environ.get("FLOW_HOME"):
        fail(f"missing {' '.join(missing) or 'FLOW_HOME'}")

    out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    sequencer = Design("sequencer", "flow/config.mk", "flow/constraint.sdc", "tck", out)
    decoder = Design("decoder", "flow/decoder/config.mk", "flow/decoder/constraint.sdc", "", out)
    sequencer.build()
    decoder.build()

    slow, fast, cold = (sequencer.timing(corner, library)
                        for corner, library in (("slow", SLOW), ("fast", FAST), ("cold", COLD)))
    layout = sequencer.layout()
    print(f"sequencer routed: {layout['cells']} cells of {layout['area']:.0f} um2 without fill and taps")
    sequencer_violations = violations(layout, slow, fast)

    decoder_slow, decoder_fast = decoder.timing("cold", COLD), decoder.timing("fast", FAST)
    decoder_layout = decoder.layout()
    netlist = decoder.results / "6_final.v"
    port_buffers = len(PORT_BUFFER.findall(netlist.read_text()))
    cells, transistors = decoder_spice.write(netlist, KIT / "spice/sky130_fd_sc_hd.spice", out / "decoder.spice")
    print(f"decoder routed: {decoder_layout['cells']} cells of {decoder_layout['area']:.0f} um2 "
          f"without fill and taps, {transistors} transistors in {cells} cell calls")
    decoder_violations = violations(decoder_layout, decoder_slow, decoder_fast)

    print(f"setup_slack_ns = {min(slow['setup'], fast['setup']):.3f}")
    print(f"hold_slack_ns = {min(slow['hold'], fast['hold']):.3f}")
    print(f"violations = {sequencer_violations}")
    print(f"sequencer_cold_setup_slack_ns = {cold['setup']:.3f}")
    print(f"decoder_slack_ns = {decoder_slow['setup']:.3f}")
    print(f"decoder_hold_slack_ns = {decoder_fast['hold']:.3f}")
    print(f"decoder_violations = {decoder_violations}")
    print(f"decoder_port_buffers = {port_buffers}")
    print(f"decoder_cells = {cells}")
    print(f"decoder_transistors = {transistors}")
    print(f"decoder_area_um2 = {decoder_layout['area']:.0f}")


main()
