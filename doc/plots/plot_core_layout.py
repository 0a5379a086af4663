#!/usr/bin/env python3
"""Draw the furlo_core layout to a PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core_layout.py build/layout/furlo_core.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make layout first")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

    # Show every level of the hierarchy with the kit's layer table
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit / "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 700, 1000)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
