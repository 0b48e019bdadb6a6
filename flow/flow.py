#!/usr/bin/env python3
"""kalvo_tmctl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd).

Runs $FLOW_HOME's Makefile with flow/config.mk and flow/constraint.sdc, from synthesis to finish,
into WORK_HOME: $SIGNOFF_DIR/orfs when signoff runs it, else build/flow/. Then it prints

    violations = N       detailed-route DRC violations (reports/.../5_route_drc.rpt), antenna
                         net violations (check_antennas after routing, drt_antennas.log) and the
                         markers of the platform's KLayout DRC on 6_final.gds (make drc, 6_drc.lyrdb)
    setup_slack_ns = X   worst setup (and recovery) slack
    hold_slack_ns = X    worst hold (and removal) slack

The slacks are timed on 6_final.odb with the flow's 6_final.spef and flow/constraint.sdc (5 %
derate), one Liberty corner to an OpenROAD session: ss at 1.60 V and ff at 1.95 V, each at -40
and 100 C. Any failed step, missing report or unparsed number exits non-zero with no figure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# The two corners the flow repairs come first; the 100 C views at the same voltages follow,
# since sky130hd's gates and registers do not all slow down the same way with temperature.
CORNERS = ["ss_n40C_1v60", "ff_n40C_1v95", "ss_100C_1v60", "ff_100C_1v95"]
THREADS = 2  # CI's cores are shared

STA = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set sta_recovery_removal_checks_enabled 1
set_cmd_units -time ns
puts "-- check_setup and electrical violators: nothing may stand between these lines"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "-- end"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{' '.join(map(str, command[:3]))} ... exited {done.returncode}; see {log}")


def one(pattern, text, where):
    """The last match of pattern in text, as a float; fails if there is none."""
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no '{pattern}' in {where}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"'{found[-1]}' in {where} is not a number")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(make + ["finish"], work / "flow.log")
    run(make + ["drc"], work / "drc.log")

    design = "sky130hd/kalvo_tmctl/base"
    results, reports, logs = (work / kind / design for kind in ("results", "reports", "logs"))
    for need in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds",
                 reports / "5_route_drc.rpt", reports / "drt_antennas.log", reports / "6_drc.lyrdb",
                 logs / "5_2_route.log", logs / "6_report.log"):
        if not need.is_file():
            fail(f"the flow left no {need}")

    # Detailed-route DRC: the report lists each violation under a 'violation type:' line and is
    # empty when there is none; the route log's last DRT-0199 line must say the same number.
    route_log = (logs / "5_2_route.log").read_text()
    drc = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M))
    drc_log = one(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", route_log, "5_2_route.log")
    if drc != drc_log:
        fail(f"5_route_drc.rpt lists {drc} violations, the route log {drc_log:g}")
    # Antennas: check_antennas after the last detailed route writes drt_antennas.log and logs
    # its count of nets that break the rule (ANT-0002); the last such line is that check's.
    antenna = one(r"\[INFO ANT-0002\] Found (\S+) net violations", route_log, "5_2_route.log")
    # The platform's KLayout deck on the final GDS: one <item> a marker, in a database that
    # names the deck's categories (so an empty file or a deck that did not run is no zero).
    lyrdb = (reports / "6_drc.lyrdb").read_text()
    if "<categories>" not in lyrdb or "<items" not in lyrdb:
        fail("6_drc.lyrdb holds no categories or items section")
    klayout = len(re.findall(r"<item>", lyrdb))

    setup, hold = [], []
    for corner in CORNERS:
        lib = LIB / f"sky130_fd_sc_hd__{corner}.lib"
        if not lib.is_file():
            fail(f"no Liberty {lib}")
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA.format(odb=results / "6_final.odb", lib=lib,
                                     sdc=FLOW / "constraint.sdc", spef=results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)], log)
        text = log.read_text()
        if re.search(r"^\[ERROR|^Error", text, re.M):
            fail(f"OpenROAD reported an error; see {log}")
        # An unconstrained or unclocked path, or a slew, load or fanout beyond the Liberty's
        # limits (a delay read off the tables' edge), leaves no slack to trust.
        checks = re.search(r"^-- check_setup.*?\n(.*?)^-- end$", text, re.M | re.S)
        if not checks:
            fail(f"no check_setup section in {log}")
        if checks.group(1).strip():
            fail(f"check_setup or the electrical checks found problems at {corner}; see {log}")
        setup.append(one(r"^worst slack max (\S+)", text, log.name))
        hold.append(one(r"^worst slack min (\S+)", text, log.name))

    # What the flow built, for the record (not a figure): the final report's cell types and area.
    report = (logs / "6_report.log").read_text()
    kinds = dict(re.findall(r"^  (\S[\w -]*?)\s{2,}(\d+)\s+\S+$", report, re.M))
    area = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization", report, re.M)
    if kinds and area:
        cells = sum(int(n) for k, n in kinds.items() if k not in ("Fill cell", "Tap cell", "Total"))
        print(f"flow: {cells} cells besides taps and fill ({kinds.get('Sequential cell', '?')} registers), "
              f"design area {area.group(1)} um^2, {area.group(2)} % of the core; worst (setup, hold) "
              f"by corner {dict(zip(CORNERS, zip(setup, hold)))}; output in {work}", file=sys.stderr)

    print(f"violations = {drc + antenna + klayout:g}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    main()
