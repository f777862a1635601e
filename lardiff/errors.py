# ======================================================================
# errors.py  Exception classes of the lardiff tools
# ======================================================================


class LardiffError(Exception):
    """Base class of every error the lardiff tools raise on purpose."""


class RawFileError(LardiffError):
    """An ngspice raw file is missing, unreadable or lacks a vector."""


class MeasurementError(LardiffError):
    """A record cannot give trustworthy harmonic figures."""


class TallyError(LardiffError):
    """A mismatch run is missing a sample or printed no pass figure."""


class DdaFitError(LardiffError):
    """A DDA sweep is unreadable or its fit breaks a sign check."""


class ModelFitError(LardiffError):
    """Block runs cannot give the behavioural model's parameters."""


class DatasheetError(LardiffError):
    """An input of the datasheet tables is missing, garbled or inconsistent."""


class NetlistError(LardiffError):
    """A netlist cannot be read or does not describe one circuit."""


class PlotError(LardiffError):
    """An input of a datasheet plot is missing or garbled."""
