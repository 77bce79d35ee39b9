import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]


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


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing or not os.environ.get("FLOW_HOME"):
        fail(f"missing {' '.join(missing) or 'FLOW_HOME'}")

    out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    out = out.resolve()
    run([str(ROOT / "flow/run.sh"), str(out)], out.parent / "flow.log")
    results = out / "results/sky130hd/sequencer/base"
    reports = out / "reports/sky130hd/sequencer/base"

    # one corner at a time, as sign-off times it
    setup, hold, electrical = [], [], {"slew": 0, "capacitance": 0, "fanout": 0}
    for corner, library in CORNERS.items():
        env = dict(os.environ, LIBERTY=str(LIBRARY / library), NETLIST=str(results / "6_final.v"),
                   SPEF=str(results / "6_final.spef"), SDC=str(ROOT / "flow/constraint.sdc"))
        log = out / f"timing_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")], log, env)
        if re.search(r"^(Error|Warning)", text, re.M):
            fail(f"the timer complained, see {log}")
        setup.append(figure(text, "figure setup_slack", log))
        hold.append(figure(text, "figure hold_slack", log))
        for kind in electrical:
            electrical[kind] += int(figure(text, f"figure {kind}_violations", log))
        print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    drc_report = reports / "5_route_drc.rpt"
    route_log = out / "logs/sky130hd/sequencer/base/5_2_route.log"
    if not drc_report.is_file() or not route_log.is_file():
        fail(f"no {drc_report} or {route_log}")
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not counts:
        fail(f"no final violation count in {route_log}")
    drc = max(len(re.findall(r"violation type", drc_report.read_text())), int(counts[-1]))

    env = dict(os.environ, ODB=str(results / "6_final.odb"))
    log = out / "layout.log"
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/layout.tcl")], log, env)
    antenna = int(figure(text, "figure antenna_nets", log))
    cells = int(figure(text, "figure cells", log))
    area = figure(text, "figure cell_area", log)

    print(f"routed: {cells} cells of {area:.0f} um2 without fill and taps")
    print(f"violations: {drc} routing DRC, {antenna} antenna nets, "
          f"{electrical['slew']} slew, {electrical['capacitance']} capacitance, "
          f"{electrical['fanout']} fanout")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {drc + antenna + sum(electrical.values())}")


main()
