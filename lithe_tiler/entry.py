"""What every entry point of the project shares: a parser whose bad command line is one
line and exit 2, and the two ways a command stops (bad input: exit 2; a tool that stopped:
exit 1). It sits at the bottom of the package (it imports only the kit's error types), so
the command lines of the modules (``python3 -m lithe_tiler.signoff.drc`` and the others)
and the project's command line (``python3 -m lithe_tiler``, on top) both use it."""
from __future__ import annotations

import argparse
import sys

from .kit import NoKit, NoTool


class Parser(argparse.ArgumentParser):
    """argparse whose bad command line is one line on stderr, exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (--help lists the arguments)\n")


def one_line(e: BaseException) -> str:
    """An error's message on one line."""
    return " ".join(str(e).split("\n")).strip() or type(e).__name__


def bad_input(e: BaseException) -> int:
    """Print bad input (``nokit:``, ``notool:`` or ``error: ...``) on stderr; exit status 2."""
    msg = one_line(e)
    print(msg if isinstance(e, (NoKit, NoTool)) else f"error: {msg}", file=sys.stderr)
    return 2


def tool_failed(e: BaseException) -> int:
    """Print a tool that stopped (``FAIL <kind>: ...``) on stderr; exit status 1."""
    print(f"FAIL {type(e).__name__}: {one_line(e)}", file=sys.stderr)
    return 1
