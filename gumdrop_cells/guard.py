"""Exit status of the project's checks when they cannot run."""

import sys
import traceback

CANNOT_RUN = 2


def guarded(title, action, expected, inputs):
    """action()'s result and 0, or None and CANNOT_RUN after saying why, so a crash never reads as a pass."""
    try:
        return action(), 0
    except expected as error:
        print(f"{title}: cannot run: {error}", file=sys.stderr)
    except Exception:
        traceback.print_exc()
        print(f"{title}: cannot run: internal error on {inputs}", file=sys.stderr)
    return None, CANNOT_RUN
