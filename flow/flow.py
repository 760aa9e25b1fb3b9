#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
RTL = ROOT / "rtl" / "vco_mash_ctrl.sv"
ACTIVITY_BENCH = ROOT / "flow" / "activity_tb.sv"
BENCH_INCLUDE = ROOT / "tests" / "rtl"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
WORK = ROOT / "build" / "flow"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# corner: Liberty variable of config.mk, RC rules; slow and fast are judged, typical gives power
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "max"),
    "fast": ("FAST_LIB_FILES", "min"),
    "typical": ("LIB_FILES", "nom"),
}
JUDGED = ("slow", "fast")
REPORT_KEYS = ("setup_slack_ns", "hold_slack_ns", "cell_area_um2", "core_area_um2", "die_area_um2",
               "cells", "instances", "power_w")
POWER_CORNER = "typical"


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def route_violations(log_text, drc_report_text):
    """Detailed-route violations: the router's last count, which its DRC report must agree with."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.M)
    if not counts:
        raise FlowError("detailed route log: no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed route log: routing did not complete")
    try:
        count = int(counts[-1])
    except ValueError:
        raise FlowError(f"detailed route log: violation count '{counts[-1]}' is not a number") from None
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    if listed != count:
        raise FlowError(f"detailed route: log counts {count} violations, DRC report lists {listed}")
    return count


def sta_report(text, power=False):
    """The key-value report that sta.tcl writes for one corner; power at the power corner alone."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in REPORT_KEYS:
            raise FlowError(f"sta report line {number}: cannot read '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FlowError(f"sta report line {number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(values[fields[0]]):
            raise FlowError(f"sta report line {number}: '{fields[1]}' is not a number")
    missing = [key for key in REPORT_KEYS if key not in values and (power or key != "power_w")]
    if missing:
        raise FlowError(f"sta report: missing {', '.join(missing)}")
    return values


def sta_log_faults(log_text, power=False):
    """What in an OpenSTA log voids its figures: a warning on the constraints, unannotated activity."""
    faults = re.findall(r"^\[WARNING STA-\d+\] \S*constraint\.sdc.*$", log_text, re.M)
    if power:
        unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", log_text, re.M)
        if len(unannotated) != 1:
            faults.append("no activity annotation count")
        elif int(unannotated[0]) != 0:
            faults.append(f"{unannotated[0]} pins without activity from the VCD")
    return faults


def worst(reports, key):
    """Smallest value of KEY over the judged corners, with the corner that gives it."""
    corner = min(JUDGED, key=lambda name: reports[name][key])
    return reports[corner][key], corner


def read_file(path, what):
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    return path.read_text(errors="replace")


# RUNS
def make_variables(names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    result = subprocess.run(command + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"config.mk leaves {', '.join(missing)} empty")
    return values


def run_flow():
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"stock flow failed (exit {result.returncode}), see {WORK / 'make.log'}")


def simulate(name, sources, defines=()):
    """One Icarus run of the activity bench in its own folder: its code log."""
    folder = WORK / "activity" / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_command = ["iverilog", "-g2012", "-I", str(BENCH_INCLUDE), "-o", str(folder / "bench.vvp")]
    compile_command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    with open(folder / "run.log", "w") as log:
        for command in (compile_command, ["vvp", "-n", "bench.vvp"]):
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise FlowError(f"activity run '{name}' failed, see {folder / 'run.log'}")
    codes = read_file(folder / "activity_codes.txt", f"codes of the {name} run")
    if not codes.strip():
        raise FlowError(f"activity run '{name}' logged no codes")
    return folder, codes


def run_activity(netlist):
    """Gate-level run of the routed netlist, held to the RTL's codes; its VCD sets the power."""
    shutil.rmtree(WORK / "activity", ignore_errors=True)
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    _, reference = simulate("rtl", [ACTIVITY_BENCH, RTL])
    folder, codes = simulate("gates", [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist,
                                       ACTIVITY_BENCH], defines=("FUNCTIONAL", "UNIT_DELAY="))
    if codes != reference:
        raise FlowError("the routed netlist's codes differ from the RTL's in the activity run")
    recorded = re.search(r"^activity: (\d+) conversions", read_file(folder / "run.log", "activity log"), re.M)
    if not recorded:
        raise FlowError("activity run: no record line")
    return folder / "activity.vcd", int(recorded.group(1))


def run_sta(corner, liberty, rules, odb, vcd=None):
    folder = WORK / "sta"
    folder.mkdir(exist_ok=True)
    report = folder / f"{corner}.txt"
    environment = dict(os.environ, STA_ODB=str(odb), STA_LIBERTY=liberty, STA_SDC=str(SDC),
                       STA_RC_RULES=str(Path(os.environ["PDK_ROOT"]) / RC_RULES.format(rules)),
                       STA_REPORT=str(report))
    if vcd:
        environment["STA_VCD"] = str(vcd)
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)]
    with open(folder / f"{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed, see {folder / corner}.log")
    faults = sta_log_faults(read_file(folder / f"{corner}.log", f"{corner} OpenSTA log"), power=bool(vcd))
    if faults:
        raise FlowError(f"OpenSTA at the {corner} corner: {'; '.join(faults)}")
    return sta_report(read_file(report, f"{corner} timing report"), power=corner == POWER_CORNER)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the logic on sky130hd, "
                                                 "then OpenSTA at each corner.")
    parser.add_argument("--timing-only", action="store_true", help="time the layout already in build/flow")
    args = parser.parse_args(argv)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    os.environ["TMPDIR"] = "/tmp"    # abc hangs under a long TMPDIR
    start = time.monotonic()

    if not args.timing_only:
        run_flow()
    shutil.rmtree(WORK / "sta", ignore_errors=True)
    paths = make_variables(["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [v for v, _ in CORNERS.values()])
    odb = Path(paths["RESULTS_DIR"]) / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"routed design missing: {odb}")
    violations = route_violations(read_file(Path(paths["LOG_DIR"]) / "5_2_route.log", "detailed route log"),
                                  read_file(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt", "DRC report"))

    vcd, conversions = run_activity(Path(paths["RESULTS_DIR"]) / "6_final.v")

    reports = {}
    for corner, (variable, rules) in CORNERS.items():
        liberty = paths[variable].split()
        if len(liberty) != 1:
            raise FlowError(f"{variable}: one Liberty file expected, got {len(liberty)}")
        reports[corner] = run_sta(corner, liberty[0], rules, odb, vcd if corner == POWER_CORNER else None)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup, setup_corner = worst(reports, "setup_slack_ns")
    hold, hold_corner = worst(reports, "hold_slack_ns")
    typical = reports["typical"]
    for corner in CORNERS:
        print(f"{corner}: setup {reports[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {reports[corner]['hold_slack_ns']:.3f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"power: typical Liberty (tt, 1.8 V, 25 C), nominal RC, clk at 80 MHz, activity of the routed "
          f"netlist over {conversions} conversions of a -3 dBFS sine (Icarus, codes equal to the RTL's)")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {typical['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {typical['core_area_um2']:.1f}")
    print(f"die_area_um2 = {typical['die_area_um2']:.1f}")
    print(f"cells = {typical['cells']:.0f}")
    print(f"power_uw = {typical['power_w'] * 1e6:.2f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_core_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
