"""gm/ID sizing of weak-inversion circuits on SKY130."""

__version__ = "0.1.0"


class EnsweakError(Exception):
    """A one-line error that stops the tool."""
