"""Sign-off of a written Liberty: Yosys -> OpenROAD -> OpenSTA on a latch
pipeline (:mod:`bulty.signoff.flow`), and the time-borrowing lab, OpenSTA
against ngspice on one borrowing path (:mod:`bulty.signoff.borrow`)."""
