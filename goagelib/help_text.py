# Command help texts

import textwrap

from goagelib import corners, kit

WIDTH = 78


def paragraph(text):
    """Text wrapped for a help formatter that keeps line breaks."""
    return textwrap.fill(text, WIDTH)


def lists():
    """Valid corners and cells, or why the specification can't give them."""
    try:
        corner_names = ", ".join(corners.load())
        cell_names = ", ".join(corners.described_cells())
    except (corners.CornerError, kit.KitError) as error:
        return paragraph(f"The valid corners and cells can't be listed: {error}")
    return (paragraph(f"Corners of the specification: {corner_names}.") + "\n\n"
            + paragraph(f"Cells with a description in cells/: {cell_names}."))
