# ------------------------------------------------------------------------------
# __init__.py
# Duilex post-processing and measurement package
# ------------------------------------------------------------------------------


class DuilexError(Exception):
    """A result that cannot be measured. The message names the cause."""
