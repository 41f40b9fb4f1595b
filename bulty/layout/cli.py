"""``bulty layout --cell CELL [--report FILE]``: a cell's transistors, borders and LVS.

Exit 0 only when netgen's LVS ran and matched; 1 on a mismatch, and 1 with
``--no-lvs`` (LVS not run: the device table is printed, but it is not a pass).
"""
from __future__ import annotations

import argparse
import sys

from bulty.args import output_file, output_folder
from bulty.kit import DEFAULT_CELL, DEFAULT_KIT


def register(subparsers) -> None:
    p = subparsers.add_parser(
        "layout", help="list a cell's transistors with gate x, border side and LVS",
        description="Extract a cell's Magic view, map its transistors onto the shipped "
                    "subckt, mark border devices and run netgen LVS.")
    p.add_argument("--cell", default=DEFAULT_CELL, help=f"cell name (default {DEFAULT_CELL})")
    p.add_argument("--kit", default=DEFAULT_KIT, help=f"process kit (default {DEFAULT_KIT})")
    p.add_argument("--report", metavar="FILE", type=output_file, help="write the Markdown report to FILE too")
    p.add_argument("--workdir", metavar="DIR", type=output_folder,
                   help="run folder for Magic and netgen (default: a temporary folder)")
    p.add_argument("--no-lvs", action="store_true",
                   help="skip the netgen LVS: the device table only, and exit 1 (a verdict without "
                        "LVS is not a pass)")
    p.set_defaults(func=run)


def run(args: argparse.Namespace) -> int:
    from bulty import kit as kitmod
    from bulty.fsutil import write_atomic
    from bulty.layout import analyse
    from bulty.layout.report import markdown

    kit = kitmod.load(args.kit)
    a = analyse(kit, args.cell, args.workdir, with_lvs=not args.no_lvs)
    text = markdown(a, kit)
    if a.lvs is None:
        text += "LVS (netgen): not run (--no-lvs), so this is not a pass.\n"
    sys.stdout.write(text)
    if args.report:
        write_atomic(args.report, text)
    if a.lvs is None:
        # a verdict that did not run all its parts is not a pass
        print(f"bulty layout: {args.cell}: LVS not run (--no-lvs): the extraction is not checked "
              f"against the kit's netlist, so this is not a pass", file=sys.stderr)
        return 1
    return 0 if a.lvs.match else 1
