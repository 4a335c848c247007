"""The one exception the command line turns into a one-line message and exit 2."""


class LasplitError(Exception):
    """A problem the user can fix: bad input, a missing tool or kit, a failed gate."""
