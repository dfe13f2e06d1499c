# ============================================================================
# __init__.py   UTCAP package and its error type
# ============================================================================

__version__ = "0.1.0"


class UtcapError(Exception):
    """A stop whose message names the file, cell or run at fault."""
