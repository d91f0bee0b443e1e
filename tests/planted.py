# ----------------------------------------------------------------------------
# planted.py : small planted layouts and schematics for failing cases
# ----------------------------------------------------------------------------

import klayout.db as db

from shade.layers import GDS
from shade.rules import DBU_UM


class Plant:
    """A bare slice outline with both rails, lengths in nm."""

    def __init__(self, name, width, height, rails=True, rail=440):
        self.name = name
        self.width = width
        self.height = height
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.box("prBoundary", 0, 0, width, height)
        if rails:
            self.pin("VSS", 0, -rail // 2, width, rail // 2)
            self.pin("VDD", 0, height - rail // 2, width, height + rail // 2)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*GDS[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*GDS["Metal1.text"])).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)
        self.label(name, (x1 + x2) // 2, (y1 + y2) // 2)

    def centred_pin(self, name, x, y, width, height):
        self.pin(name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def write(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def write_cdl(folder, cell, ports, pininfo=True, subckt=True):
    """CDL with every signal port an input and no devices."""
    kinds = " ".join(f"{port}:{'B' if port in ('VDD', 'VSS') else 'I'}" for port in ports)
    lines = [f"* {cell} : planted schematic"]
    if subckt:
        lines.append(f".SUBCKT {cell} {' '.join(ports)}")
    if pininfo:
        lines.append(f"*.PININFO {kinds}")
    lines.append(".ENDS")
    path = folder / f"{cell}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path
