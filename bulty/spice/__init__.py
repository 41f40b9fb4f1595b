"""SPICE decks (jinja2 templates beside this code) and the ngspice batch runner."""
