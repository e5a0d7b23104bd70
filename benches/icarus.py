"""Runs a SystemVerilog testbench in Icarus and prints the counts it reports."""
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.stimulus import ROOT


def run(name, sources, figures):
    """Compile and simulate the sources in $SIGNOFF_DIR; each figure is a 'name = count' line the bench must print."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / path) for path in sources],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"{name} failed: iverilog exited with {build.returncode}\n{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        sys.exit(f"{name} failed: vvp exited with {simulation.returncode}\n{simulation.stdout}")
    values = {}
    for figure in figures:
        found = re.search(rf"^{figure} = (\d+)$", simulation.stdout, flags=re.M)
        if not found:
            sys.exit(f"{name} failed: the bench printed no {figure}\n{simulation.stdout}")
        values[figure] = int(found.group(1))
    for line in simulation.stdout.splitlines():
        if line.startswith("case ") or line.startswith("unknown output"):
            print(line, file=sys.stderr)
    for figure, value in values.items():
        print(f"{figure} = {value}")
    return values
