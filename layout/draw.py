"""Drawing primitives shared by the ORCA-KEYER layout scripts (layout/BLOCK.py).

Each block script places the kit's PCells (library SG13_dev) one at a time and wires
them by hand with the few calls below: a rectangle on a layer, the kit's via_stack
PCell, a labelled port, and the positions of a placed PCell's terminals. Nothing here
places or routes on its own. Run under KLayout with the kit's PCells loaded:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/BLOCK.py -rd out=FILE

Units are um throughout; the database unit is 1 nm.
"""
import os
import sys

import pya

# IHP SG13G2 layers (GDS layer, datatype): drawing, pin (datatype 2), text (datatype 25)
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10,
    "pSD": 14, "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36,
    "Substrate": 40, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(v):
    """um to database units (1 nm)."""
    return int(round(v * 1000))


class Drawing:
    """One block's layout: a top cell named after the block."""

    def __init__(self, name):
        self.name = name
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        if pya.Library.library_by_name("SG13_dev") is None:
            raise SystemExit("layout: the kit's PCell library SG13_dev is not loaded "
                             "(set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")

    def layer(self, name, datatype=0):
        return self.ly.layer(LAYERS[name], datatype)

    # --- the kit's PCells
    def pcell(self, kind, **params):
        """One kit PCell (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack, ...).
        Sizes are given as strings ('2u'), counts as ints, as the kit expects."""
        cell = self.ly.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"layout: the kit has no PCell {kind!r}")
        return cell

    def rppd(self, w, l, b=0):
        """An rppd of schematic width w and length l (um) folded into b + 1 stripes.
        The kit's PCell takes the length of one stripe, and LVS counts each bend as
        2 w + 0.18 um (poly space) of length: the stripe is sized so that the drawn
        resistor's length is the schematic's l (to the 5 nm grid)."""
        stripe = (l - b * (2 * w + 0.18)) / (b + 1)
        stripe = round(stripe / 0.005) * 0.005
        if stripe < 0.5:
            raise SystemExit(f"layout: rppd l={l} um can't take {b} bends (stripe {stripe:.3f} um)")
        return self.pcell("rppd", w=f"{w:g}u", l=f"{stripe:.3f}u", b=b)

    def place(self, cell, x, y, rot=0, mirror=False):
        """Place a cell with its origin at (x, y) um, rotated by rot degrees."""
        t = pya.Trans(rot // 90, mirror, um(x), um(y))
        inst = self.top.insert(pya.CellInstArray(cell.cell_index(), t))
        return inst

    def terminals(self, inst, layer="Metal1"):
        """Boxes (um, in the top cell) of a placed PCell's drawn shapes on a layer,
        sorted left to right then bottom to top: a MOS gives every source/drain
        strip on Metal1 (alternately source and drain, source first) and every gate
        on GatPoly; a resistor or a tap gives its contact pads on Metal1."""
        li = self.ly.layer(LAYERS[layer], 0)
        boxes = []
        it = self.ly.cell(inst.cell_index).begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans()).transformed(inst.trans)
            boxes.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
            it.next()
        return sorted(boxes)

    def bbox(self, inst):
        b = inst.bbox()
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    # --- wiring
    def rect(self, layer, x1, y1, x2, y2):
        """A drawn rectangle (um)."""
        self.top.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """The kit's via_stack PCell centred at (x, y): from layer bottom
        (Activ, GatPoly, Metal1 ...) up to layer top, columns x rows cuts."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)
        b = cell.bbox()
        inst = self.place(cell, x - (b.left + b.right) / 2000, y - (b.bottom + b.top) / 2000)
        # the stack's landing pads on the metals it passes through are smaller than
        # the minimum area (0.09 um2 on Metal1, 0.144 on Metal2 to 5): pad them to 0.4 x 0.4 um
        stack = ["Activ", "GatPoly"] + METALS
        lo = max(stack.index(bottom), 1)
        for m in stack[lo + 1:stack.index(top)]:
            if m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
                self.rect(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return inst

    def port(self, layer, name, x1, y1, x2, y2):
        """A port: metal on layer, the same box on its pin datatype, and its name as
        text on the text datatype (what LVS reads)."""
        self.rect(layer, x1, y1, x2, y2)
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layer(layer, 2)).insert(box)
        self.top.shapes(self.layer(layer, 25)).insert(pya.Text(name, pya.Trans(box.center())))

    def label(self, layer, name, x, y):
        """A net's name as text on a layer's text datatype at (x, y), with no pin:
        the extraction names the net (so a bench can probe it), LVS sees no port."""
        self.top.shapes(self.layer(layer, 25)).insert(pya.Text(name, pya.Trans(um(x), um(y))))

    def write(self, path):
        """Write the GDS (the block script passes its -rd out=PATH)."""
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)
        print(f"layout: wrote {path}")
