#!/usr/bin/env python3
"""PNG of a GDS, drawn with the kit's layer colours.

Usage: plot.py in.gds out.png [width_px]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KIT_LAYERS = KIT_TECH / "sg13g2.lyp"


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot.py in.gds out.png [width_px]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1600
    if not source.is_file():
        raise SystemExit(f"no layout {source}")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    if KIT_LAYERS.is_file():
        view.load_layer_props(str(KIT_LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    print(f"{target}: {width} x {height} px")


if __name__ == "__main__":
    main()
