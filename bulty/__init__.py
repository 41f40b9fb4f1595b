"""bulty: a Liberty toolkit for teaching sequential timing models."""
__version__ = "0.1.0"
