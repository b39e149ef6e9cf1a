# ----------------------------------------------------------------------------
# cli.py  Command line of the study and the signoff benches
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from onqrit import bench, cell, flow, pending, study
from onqrit.errors import OnqritError

DEFAULT_STUDY = "studies/sky130_bitcell.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="onqrit", description="Critical charge of SRAM bitcells")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="run a study")
    run.add_argument("study", nargs="?", default=DEFAULT_STUDY)
    run.add_argument("--build", default="build")
    run.add_argument("--last-stage", choices=flow.STAGES[flow.STAGES.index("nominal"):], default=flow.STAGES[-1],
                     help="stop after this stage")
    run.add_argument("--publish", action="store_true",
                     help="copy the report and corner file of a whole run to the places that [publish] names")
    signoff_bench = commands.add_parser("bench", help="run a signoff bench")
    signoff_bench.add_argument("name")
    signoff_bench.add_argument("--study", default=DEFAULT_STUDY)
    stage1 = commands.add_parser("cell", help="stage 1 only: extract the cell")
    stage1.add_argument("study", nargs="?", default=DEFAULT_STUDY)
    stage1.add_argument("--build", default="build")
    listed = commands.add_parser("pending", help="print the pending list and fail on an accuracy gate")
    listed.add_argument("path", nargs="?", default="signoff/pending")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "study":
            return flow.run_study(arguments.study, Path(arguments.build), arguments.last_stage, arguments.publish)
        if arguments.command == "bench":
            return bench.run(arguments.name, arguments.study)
        if arguments.command == "pending":
            return 1 if pending.check(arguments.path) else 0
        loaded = study.load(arguments.study)
        with flow.hold_cell_folder(loaded, Path(arguments.build)):
            cell.stage(loaded, Path(arguments.build))
        return 0
    except OnqritError as error:
        print(f"onqrit: error: {error}", file=sys.stderr)
        return 2
