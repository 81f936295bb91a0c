# S-parameter figures from the Touchstone file
import os
import sys

from kardis.sparam import band_figures, read_touchstone

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "kardis.s2p")
try:
    figures = band_figures(read_touchstone(path))
except Exception as error:
    sys.exit(f"sparam: {error}")

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
