"""Words match deeds: no committed file says that a person wrote, computed, checked or ran
what was done here. A deck is "written directly as SPICE" (it shares no code or template
with bulty.char or bulty.spice), an expected value is "computed in the test from the
stated formula", a reader is told how to run a deck "alone".

The scan reads every file git tracks as text, with each line break and the comment leader
after it (``*``, ``#``, ``//``, ``;``, ``--``) folded into one space, so a phrase split
over two lines of a comment or a docstring is still one phrase. The phrases are written
below as patterns whose own text does not match them (``by[\\s-]+hand``), so this file is
scanned like every other."""
from __future__ import annotations

import re
import subprocess

import pytest

from conftest import ROOT

# what a person did: the phrases below (each also with _ or - between its words, as in a name)
CLAIMS = [
    re.compile(r"(?:\b|_)by[\s_-]+hand(?:\b|_)", re.I),
    re.compile(r"(?:\b|_)hand[\s_-]*(?:written|made|computed|checked|derived|tuned|picked|crafted|coded|worked|"
               r"calculated|verified|edited|copied)(?:\b|_)", re.I),
    re.compile(r"\bmanually\b", re.I),
    re.compile(r"\bby[\s-]+eye\b", re.I),
    re.compile(r"\bby\s+(?:a|the)\s+(?:person|human|developer|reviewer|engineer|author|student)\b", re.I),
    re.compile(r"\b(?:I|[Ww]e)\s+(?:wrote|ran|checked|computed|verified|reviewed|measured|derived|calculated|"
               r"tested|worked\s+out)\b"),
]
_FOLD = re.compile(r"\n[ \t]*(?:\*|#+|//|;|--)?[ \t]*")


def claims(text: str) -> list[str]:
    """The phrases of ``text`` that say a person did the work, each with a little context."""
    flat = _FOLD.sub(" ", text)
    return [flat[max(0, m.start() - 40):m.end() + 20] for p in CLAIMS for m in p.finditer(flat)]


def tracked_texts() -> dict[str, str]:
    """Every file git tracks in the project, read as UTF-8 text (files that are not text
    are passed over: none of them can say anything)."""
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"git ls-files failed: {r.stderr}"
    names = [n for n in r.stdout.split("\0") if n]
    assert len(names) > 100, f"git lists only {len(names)} files: not the project's tree"
    out = {}
    for n in names:
        try:
            out[n] = (ROOT / n).read_text(encoding="utf-8")
        except (UnicodeDecodeError, IsADirectoryError):
            continue
    return out


def test_no_committed_file_says_a_person_did_the_work():
    texts = tracked_texts()
    assert "README.md" in texts and "tests/witness/PATHS.md" in texts
    bad = {n: c for n, t in texts.items() if (c := claims(t))}
    assert not bad, "files that say a person did what was done here:\n" + "\n".join(
        f"  {n}: ...{c[0]!r}..." for n, c in sorted(bad.items()))


BY, HAND, MAN, WE = "by", "hand", "manual", "We"   # the planted phrases are put together here, never whole
PLANTED = [
    f"* borrow_path.sp -- {HAND}-written deck of the pipeline",
    f"The decks here are written {BY} {HAND}, as a SPICE user",
    f"against values worked out {BY}\n# {HAND} in the test",                 # over a comment line break
    f"the expected value,\n   computed {BY} {HAND} from the formula",
    f"{HAND}written SPICE that shares no code",
    f"the limits were checked {BY} eye on the plot",
    f"the table was edited {MAN}ly",
    f"this deck was run {BY} a " + "person before the release",
    f"{WE} checked every arrival against ngspice",
    f"values {HAND}-computed at each point",
    f"def test_lookup_two_axes_{BY}_{HAND}(x1, x2, want):",                  # a test's name
    f"def test_{HAND}_written_deck_agrees_with_opensta(witnessed, libs):",    # ... and another
]


@pytest.mark.parametrize("text", PLANTED, ids=range(len(PLANTED)))
def test_the_scan_finds_each_planted_claim(text):
    assert claims(text), text


ALLOWED = [
    "* To run it alone:  cd tests/witness && ngspice -b comb.sp",
    "SPICE written directly, sharing no code with bulty",
    "the expected value is computed in the test from the stated formula",
    "on the other hand, the hold table", "the reader hands the tree to the writer",
    "a handful of points", "the handle of the run folder",
]


@pytest.mark.parametrize("text", ALLOWED, ids=range(len(ALLOWED)))
def test_the_scan_passes_plain_words(text):
    assert claims(text) == [], text


def test_the_scan_fails_on_a_committed_file_that_makes_a_claim(tmp_path):
    """The whole check on a copy of the tree with one claim planted in one file: it must
    name that file alone."""
    texts = dict(tracked_texts())
    texts["tests/witness/comb.sp"] += f"\n* this deck was written {BY} {HAND}\n"
    bad = [n for n, t in texts.items() if claims(t)]
    assert bad == ["tests/witness/comb.sp"], bad
