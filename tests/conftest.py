import pathlib
import sys

root = str(pathlib.Path(__file__).resolve().parents[1])
if root not in sys.path:
    sys.path.insert(0, root)
