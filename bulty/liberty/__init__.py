"""The Liberty layer: read, edit and write Liberty (.lib) files.

    liberty.lark   the grammar (lark, LALR)
    parser.py      read(path) / parse(text) -> Library; LibertySyntaxError file:line:col
    builder.py     lark callbacks building the model, each node keeping its source span
    model.py       Library, Group, Attr, ComplexAttr, Define; edit and build API
    writer.py      render(node) / write(lib, path): unedited text byte for byte
    ops.py         subset, merge, scale, corner_of
    peer.py        structural comparison with liberty-parser's reading
    cli.py         bulty roundtrip | subset | merge | scale
"""
from bulty.liberty.model import (Attr, ComplexAttr, Define, Group, Library, LibertyError,
                                 quote, table_args, unquote)
from bulty.liberty.parser import parse, read
from bulty.liberty.writer import render, write

__all__ = ["Attr", "ComplexAttr", "Define", "Group", "Library", "LibertyError",
           "quote", "unquote", "table_args", "parse", "read", "render", "write"]
