"""``bulty roundtrip | subset | merge | scale``: the Liberty layer's subcommands."""
from __future__ import annotations

from pathlib import Path

from bulty.args import factor, input_file, output_file, output_folder
from bulty.errors import BultyError


def _strip_ext(name: str) -> str:
    for ext in (".gz", ".lib"):
        if name.endswith(ext):
            name = name[: -len(ext)]
    return name


def cmd_roundtrip(args) -> int:
    from bulty.liberty.parser import read, read_text
    from bulty.liberty.writer import write

    out_dir = Path(args.out_dir)
    bad = 0
    for f in args.files:
        lib = read(f)
        out = out_dir / (_strip_ext(Path(f).name) + ".lib")
        write(lib, out)
        same = out.read_bytes() == read_text(f).encode("utf-8", "surrogateescape")
        bad += not same
        print(f"{f} -> {out}: {'identical' if same else 'DIFFERENT'}")
    return 1 if bad else 0


def cmd_subset(args) -> int:
    from bulty.liberty.ops import corner_of, subset, unique_name
    from bulty.liberty.parser import read
    from bulty.liberty.writer import write

    out_dir = Path(args.out_dir)
    written: set[Path] = set()
    for f in args.files:
        lib = read(f)
        corner = args.corner or corner_of(lib, f)
        for cell in args.cells:
            out = out_dir / f"{cell}__{corner}.lib"
            if out in written:
                raise BultyError(f"subset: two inputs give {out} (same corner {corner!r}): "
                                 f"name the corner with --corner")
            write(subset(lib, [cell], unique_name(cell, corner)), out)
            written.add(out)
            print(out)
    return 0


def cmd_merge(args) -> int:
    from bulty.liberty.ops import merge
    from bulty.liberty.parser import read
    from bulty.liberty.writer import write

    libs = [read(f) for f in args.files]
    write(merge(libs, args.name), args.out)
    print(args.out)
    return 0


def cmd_scale(args) -> int:
    from bulty.liberty.ops import TIMING_TABLES, scale
    from bulty.liberty.parser import read
    from bulty.liberty.writer import write

    lib = read(args.file)
    kinds = args.kinds or list(TIMING_TABLES)
    edited = scale(lib, args.factor, kinds, cells=args.cells, pins=args.pins,
                   timing_types=args.timing_types, related_pins=args.related_pins)
    if not edited:
        raise BultyError(f"scale: no table of {', '.join(kinds)} matches in {args.file}")
    write(lib, args.out)
    print(f"{args.out}: {len(edited)} tables scaled by {args.factor}")
    return 0


def register(subparsers) -> None:
    p = subparsers.add_parser("roundtrip", help="parse Liberty files and write them back (byte for byte)")
    p.add_argument("--out-dir", required=True, type=output_folder)
    p.add_argument("files", nargs="+", metavar="FILE", type=input_file)
    p.set_defaults(func=cmd_roundtrip)

    p = subparsers.add_parser("subset", help="one Liberty file per cell and corner: header + that cell")
    p.add_argument("--cells", nargs="+", required=True, metavar="CELL")
    p.add_argument("--out-dir", required=True, type=output_folder)
    p.add_argument("--corner", help="corner name for the output (default: default_operating_conditions or file name)")
    p.add_argument("files", nargs="+", metavar="FILE", type=input_file)
    p.set_defaults(func=cmd_subset)

    p = subparsers.add_parser("merge", help="merge per-cell Liberty files of one corner into one library")
    p.add_argument("--out", required=True, type=output_file)
    p.add_argument("--name", help="library name (default bulty__<corner>)")
    p.add_argument("files", nargs="+", metavar="FILE", type=input_file)
    p.set_defaults(func=cmd_merge)

    p = subparsers.add_parser("scale", help="multiply chosen timing tables by a factor (derating)")
    p.add_argument("--factor", type=factor, required=True,
                   help="the derate: a finite number above zero")
    p.add_argument("--kinds", nargs="+", metavar="TABLE",
                   help="table groups to scale (default: cell_rise cell_fall rise_transition "
                        "fall_transition rise_constraint fall_constraint)")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.add_argument("--pins", nargs="+", metavar="PIN", help="only timing groups of these pins")
    p.add_argument("--timing-types", nargs="+", metavar="TYPE", help="only these timing_type values")
    p.add_argument("--related-pins", nargs="+", metavar="PIN")
    p.add_argument("--out", required=True, type=output_file)
    p.add_argument("file", metavar="FILE", type=input_file)
    p.set_defaults(func=cmd_scale)
