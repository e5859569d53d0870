"""The one error type of the compactor: a message that names the file and line, or the key."""


class SarcoError(Exception):
    """A clear, user-facing error; the CLI prints it and writes nothing for the cell."""
