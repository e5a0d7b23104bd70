"""The trim-search logic through the stock OpenROAD flow on sky130hd, at the slow and fast corners."""
import json
import os
import subprocess
import sys
from pathlib import Path

from benches.stimulus import ROOT

LIBRARY = "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"
CONFIG = f"""export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd
export VERILOG_FILES = {ROOT / "rtl" / "trim_search.sv"}
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {ROOT / "rtl" / "trim_search.sdc"}
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export CORNERS = slow fast
export SLOW_LIB_FILES = {LIBRARY}/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = {LIBRARY}/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 1
"""


def main():
    flow = os.environ.get("FLOW_HOME")
    if not flow or not Path(flow, "Makefile").is_file():
        sys.exit("logic_flow failed: FLOW_HOME does not hold the OpenROAD flow")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "config.mk").write_text(CONFIG)
    work = folder / "work"
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["make", "-C", flow, f"DESIGN_CONFIG={folder / 'config.mk'}", f"WORK_HOME={work}"],
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"logic_flow failed: the flow exited with {done.returncode}; see {folder / 'flow.log'}")

    logs = work / "logs" / "sky130hd" / "trim_search" / "base"
    route = json.loads((logs / "5_2_route.json").read_text())
    finish = json.loads((logs / "6_report.json").read_text())
    figures = {
        "route_violations": route.get("detailedroute__route__drc_errors"),
        "setup_slack_ns": finish.get("finish__timing__setup__ws"),
        "hold_slack_ns": finish.get("finish__timing__hold__ws"),
    }
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        sys.exit(f"logic_flow failed: the flow's metrics hold no {', '.join(missing)}")
    print(f"route_violations = {int(figures['route_violations'])}")
    print(f"setup_slack_ns = {float(figures['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {float(figures['hold_slack_ns']):.4f}")


if __name__ == "__main__":
    main()
