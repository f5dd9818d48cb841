#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd that Magic wrote, which Magic leaves out of its GDS."""
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
implant = layout.layer(14, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(db.Region(cell.shapes(implant)).bbox())
layout.write(target)
