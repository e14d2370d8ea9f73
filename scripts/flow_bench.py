"""flow bench: the sequencer through the stock ORFS flow, then timing at slow and fast."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sitar_seq"

# Liberty and capacitance scale of each corner. The scale moves the flow's
# nominal extraction to the kit's max or min rule set, which on this block
# give 1.115 and 0.878 times the nominal set's capacitance.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

TIMING = ["setup_slack_ns", "hold_slack_ns", "constraints_clean", "cells", "die_width_um",
          "die_height_um"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ROUTER_ENTRY = re.compile(r"^violation type: ", re.M)

# OpenSTA's worst slack is infinite when nothing is constrained.
SLACK_LIMIT_NS = 1000.0


class FlowError(RuntimeError):
    pass


# report readers

def read_figures(text, names):
    """Each of `names`, printed once as `name = number`."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no value for {', '.join(missing)}")
    return found


def route_violations(log, report):
    """Violations left by the detailed router's last pass, agreed by its log and its report."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    final = int(counts[-1])
    listed = len(ROUTER_ENTRY.findall(report))
    if listed != final:
        raise FlowError(f"the router's log gives {final} violations and its report lists {listed}")
    if not listed and report.strip():
        raise FlowError("the router's report holds text but no violation")
    return final


def corner_timing(text):
    """Figures of one corner's timing session, with its constraints checked."""
    figures = read_figures(text, TIMING)
    if figures["constraints_clean"] != 1:
        raise FlowError("check_setup found unconstrained endpoints, loops or clock faults")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} of {figures[name]} means that no path is constrained")
    return figures


def worst(values):
    """Lowest value and its corner."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


# steps

def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    build = ROOT / "build"
    if folder == ROOT or (ROOT in folder.parents and build != folder and build not in folder.parents):
        raise FlowError(f"{folder} lies in the source tree")
    return folder


def run(command, log, folder, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"{Path(command[0]).name} stopped with {result.returncode}, see {log}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main():
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        platform = flow_home / "platforms" / PLATFORM
        work = work_folder()
        work.mkdir(parents=True, exist_ok=True)

        # stock flow up to the routed database
        # Earlier results are removed because make would keep any that look newer than the RTL.
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / part, ignore_errors=True)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={work}", "route"], work / "flow.log", work)

        # router violations
        stage = Path(PLATFORM) / DESIGN / "base"
        violations = route_violations(read(work / "logs" / stage / "5_2_route.log"),
                                      read(work / "reports" / stage / "5_route_drc.rpt"))

        # timing, one corner to a session
        timing = {}
        for corner, (liberty, scale) in CORNERS.items():
            environment = dict(
                os.environ,
                SITAR_LIBERTY=str(platform / "lib" / liberty),
                SITAR_ODB=str(work / "results" / stage / "5_route.odb"),
                SITAR_SDC=str(FLOW / f"{DESIGN}.sdc"),
                SITAR_RULES=str(platform / "rcx_patterns.rules"),
                SITAR_CAP_SCALE=str(scale),
                SITAR_SPEF=str(work / f"{DESIGN}_{corner}.spef"))
            log = work / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                 str(FLOW / "sta.tcl")], log, work, environment)
            timing[corner] = corner_timing(read(log))

        setup, setup_corner = worst({corner: figures["setup_slack_ns"] for corner, figures in timing.items()})
        hold, hold_corner = worst({corner: figures["hold_slack_ns"] for corner, figures in timing.items()})
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"note: worst setup at {setup_corner}, worst hold at {hold_corner}, with 5% early and late derates")
    for corner, (liberty, scale) in CORNERS.items():
        figures = timing[corner]
        print(f"note: {corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
              f"{liberty}, OpenRCX SPEF of the routed design with capacitance x{scale}")
    size = timing["slow"]
    print(f"note: die {size['die_width_um']:.2f} x {size['die_height_um']:.2f} um, "
          f"{size['cells']:.0f} cells without fill")
    return 0


if __name__ == "__main__":
    sys.exit(main())
