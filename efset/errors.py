class EfsetError(Exception):
    """An error the project raises on purpose: the command line prints its one line and no traceback."""


class MissingInput(EfsetError, FileNotFoundError):
    """A file that a step needs is not there."""


class BadInput(EfsetError, ValueError):
    """A file or setting that cannot be read."""


class UnknownName(EfsetError, KeyError):
    """A cell, node-state or row that is not there."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""
