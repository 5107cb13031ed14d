"""Inputs of the benches' post scripts."""

import os
import sys


def input_path(argv, default_name, tool):
    """The file named on the command line, else default_name in signoff's run folder."""
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: no input given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return os.path.join(folder, default_name)
