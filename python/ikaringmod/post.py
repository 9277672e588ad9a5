"""What every bench post script reads from signoff's environment."""

import os
import sys
from pathlib import Path


def settings(bench, *names):
    """The run folder, the supply and any further SIGNOFF_<NAME> values as numbers; exits naming the bench if one is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set")
    values = []
    for name in ("VDD", *names):
        try:
            values.append(float(os.environ[f"SIGNOFF_{name}"]))
        except (KeyError, ValueError):
            sys.exit(f"{bench}: SIGNOFF_{name} is not set")
    return (Path(folder), *values)
