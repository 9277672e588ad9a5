import sys
from pathlib import Path

# this checkout's package ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
