import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

for folder in ("benches", "model", "flow"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
