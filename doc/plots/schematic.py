#!/usr/bin/env python3
"""Schematic picture from xschem"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import cairosvg

ROOT = Path(__file__).resolve().parent.parent.parent
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def main(schematic, png, width=1400):
    schematic = Path(schematic).resolve()
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "sheet.svg"

        # Plot with the light colours and no display
        print(f"plotting {schematic.name}", flush=True)
        (Path.home() / ".xschem").mkdir(exist_ok=True)
        command = ["xschem", "-n", "-q", "-x", "--rcfile", str(XSCHEMRC),
                   "--tcl", "set undo_type memory; set dark_colorscheme 0",
                   "--svg", "--plotfile", str(svg), schematic.name]
        subprocess.run(command, cwd=schematic.parent, check=True, capture_output=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
        if not svg.is_file() or svg.stat().st_size == 0:
            sys.exit(f"schematic: xschem wrote no picture of {schematic}")

        # Draw the picture
        print(f"writing {png} ({width} pixels wide)", flush=True)
        cairosvg.svg2png(url=str(svg), write_to=str(png), output_width=width, background_color="white")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
