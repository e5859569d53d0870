# ==============================================================================
# errors.py
# The compactor's one error type
# ==============================================================================


class SarcoError(Exception):
    """A message naming the file and line, or the key; the CLI prints it and writes nothing."""
