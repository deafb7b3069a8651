import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import flow_reports
from flow_reports import FlowError

ROOT = Path(__file__).resolve().parents[1]
FLOW_FILES = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "post_cts.tcl",
              "final_report.tcl"]
THREADS = 2


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return Path("/tmp/flow-work")


def prepare(work):
    if work.exists():
        shutil.rmtree(work)
    design = work / "design"
    (design / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, design / name)
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy(source, design / "rtl" / source.name)
    return design / "config.mk"


def run_flow(flow_home, config, work):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={config}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow failed with exit code {done.returncode}, see {log}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(flow_home, config, work):
    wall, cpu = time.monotonic(), cpu_seconds()
    run_flow(flow_home, config, work)
    wall, cpu = time.monotonic() - wall, cpu_seconds() - cpu
    (work / flow_reports.TIME_FILE).write_text(f"wall_s {wall:.1f}\ncpu_s {cpu:.1f}\n")


def main():
    parser = argparse.ArgumentParser(description="stock ORFS flow on the control logic")
    parser.add_argument("--work", type=Path, default=default_work())
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --work")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.reports_only:
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home:
                raise FlowError("FLOW_HOME is not set")
            config = prepare(work)
            timed_run(flow_home, config, work)
        stage = Path("ihp-sg13g2") / "rudil_ctrl" / "base"
        figures = flow_reports.collect(work / "reports" / stage, work / "logs" / stage,
                                       work / flow_reports.TIME_FILE)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
