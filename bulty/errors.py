"""Errors that name what went wrong: the file and line, the cell and arc, the point."""


class BultyError(RuntimeError):
    """Base of bulty's own errors; the CLI prints the message and exits 2."""


class LibertySyntaxError(BultyError):
    """A Liberty file that does not parse; the message names file, line and column."""


class UnknownCell(BultyError, KeyError):
    """A cell that bulty has no description of (bulty.char.cells); names the cell."""

    def __str__(self) -> str:          # KeyError would quote the message
        return str(self.args[0])


class SimulationError(BultyError):
    """An ngspice run that failed or did not converge; names cell, arc and point."""
