"""DELIBERATE TEST BUGS: changed copies of the labs' own modules, made only by the tests, never
the product.

:func:`patched_module` copies a module of bulty/signoff into a test's folder, applies one
textual change to its comparison code, heads the copy with a comment saying it is a
deliberate test bug, and imports the copy under a name of its own (the product's module is
never touched or replaced). A test then runs the suite's own judgement on what the copy
computes from the same OpenSTA and ngspice results, and shows that the judgement catches
the bug: a fault in a lab's comparison must fail a passing test, not slip by.
"""
from __future__ import annotations

import hashlib
import importlib.util
import inspect
import os
import sys
from pathlib import Path
from types import ModuleType

HEADER = "# DELIBERATE TEST BUG (tests/planted_labs.py): {what}. Not the product.\n"


def patched_module(module: ModuleType, old: str, new: str, what: str, folder: str | os.PathLike) -> ModuleType:
    """A copy of ``module`` with ``old`` (which must occur exactly once) replaced by ``new``,
    written into ``folder`` under a first line naming the deliberate bug ``what``, imported
    as a module of its own."""
    text = inspect.getsource(module)
    if text.count(old) != 1:
        raise AssertionError(f"{module.__name__}: the text to patch occurs {text.count(old)} times, not once")
    tag = hashlib.sha1((old + new).encode()).hexdigest()[:8]
    name = f"planted_{module.__name__.replace('.', '_')}_{tag}"
    path = Path(folder) / f"{name}.py"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER.format(what=what) + text.replace(old, new))
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod            # its dataclasses look their module up while it runs
    spec.loader.exec_module(mod)
    return mod
