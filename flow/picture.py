# ==============================================================================
# picture.py  PNG of the routed sequencer for the design notes
# ==============================================================================
"""Usage: python flow/picture.py 6_final.gds OUT.png"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import picture  # noqa: E402

# The routed block is dense in every layer, so its picture is kept narrow
# to stay under 100 kB.
picture.WIDTH = 580

if __name__ == "__main__":
    picture.main(sys.argv)
