"""GDS reading for the layout checks"""

from pathlib import Path

import klayout.db as db

from ..kit import LAYERS


class CheckError(ValueError):
    """A layout that a check can't read."""


class Cell:
    """One cell of a GDS, flattened layer by layer."""

    def __init__(self, path, name=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"GDS {path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"can't read GDS {path}: {error}") from None
        if name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise CheckError(f"GDS {path} has {len(tops)} top cells: name the cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(name)
            if self.cell is None:
                raise CheckError(f"cell {name} is not in GDS {path}")
        self.name = self.cell.name
        self.path = path
        self.dbu = self.layout.dbu

    def region(self, name):
        """Merged shapes of a kit layer in the cell and below it."""
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.dbu

    def nm(self, value):
        return round(value * self.dbu * 1000)
