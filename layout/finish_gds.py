"""Add the marker layers that Magic does not write to its GDS of the sampling core."""

import sys

import klayout.db as db

NBULAY = (32, 0)
RECOG_DIODE = (99, 31)
TEXT = (63, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
RING = 1.05      # isolbox n-well ring width
NBULAY_INSET = 0.4
EXTBLOCK_MARGIN = 0.2


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = lambda value: int(round(value / layout.dbu))
    region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    # ISOLBOX MARKERS
    for well in region(NBULAY).merged().each():
        outer = well.bbox().enlarged(um(NBULAY_INSET), um(NBULAY_INSET))
        ring = db.Region(outer) - db.Region(outer.enlarged(-um(RING), -um(RING)))
        top.shapes(layout.layer(*RECOG_DIODE)).insert(ring)
        top.shapes(layout.layer(*TEXT)).insert(db.Text("isolbox", outer.center().x, outer.bottom + um(RING / 2)))

    # RESISTOR BLOCK
    body = region(POLYRES).merged().sized(um(EXTBLOCK_MARGIN))
    top.shapes(layout.layer(*EXTBLOCK)).insert(body)

    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py MAGIC_GDS FINISHED_GDS")
    finish(sys.argv[1], sys.argv[2])
