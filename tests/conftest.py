import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
for folder in ("bench", "bench/blocks", "model"):
    path = str(root / folder)
    if path not in sys.path:
        sys.path.insert(0, path)
