"""Filling the deck templates in bulty/char/templates/ (jinja2)."""
from __future__ import annotations

import jinja2

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("bulty.char", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    trim_blocks=True, lstrip_blocks=True,
)


def render(template: str, **values) -> str:
    """Render ``templates/<template>`` with ``values``; a missing value is an error."""
    return _ENV.get_template(template).render(**values)


def render_text(source: str, **values) -> str:
    """Render a template given as text (it may extend or import the templates beside this
    module); a missing value is an error."""
    return _ENV.from_string(source).render(**values)
