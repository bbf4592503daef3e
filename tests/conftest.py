import sys
from pathlib import Path

# Keep the root ahead of benches/, so that the model package is not hidden by benches/model.py
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
