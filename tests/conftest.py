import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "tb"))
sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
