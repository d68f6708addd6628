# Helpers shared by the bench post-processing scripts.

import os
import sys


def input_path(arguments, file_name, usage, what):
    """The file named on the command line, or file_name in signoff's run folder."""
    if len(arguments) > 1:
        print(f"usage: {usage}", file=sys.stderr)
        sys.exit(2)
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], file_name)
    print(f"error: no {what} given and SIGNOFF_DIR is not set", file=sys.stderr)
    sys.exit(1)


def read_text(path, what, error):
    """The whole of a file the simulator wrote; raises error on a missing, empty or cut file."""
    if not os.path.isfile(path):
        raise error(f"missing {what} {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise error(f"empty {what} {path}")
    if not text.endswith("\n"):
        raise error(f"{path}: truncated, last line has no end")
    return text
