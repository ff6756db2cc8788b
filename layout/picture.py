# Renders build/gds/CELL.gds into layout/CELL.png: klayout -zz -rd cell=CELL -r layout/picture.py
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
name = globals().get("cell") or os.environ.get("CELL")
if not name:
    raise SystemExit("picture.py: give the cell as -rd cell=NAME")

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "gds" / f"{name}.gds"), True)
view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "layout" / f"{name}.png"), 900, 700)
print(f"wrote layout/{name}.png")
