"""Wiring hand check test layouts"""

from . import drawing

GENERATOR = "tests/cases/wiring_layouts.py"

# Kit layers drawn by the cases
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)


class Drawing(drawing.Drawing):
    generator = GENERATOR


def lines(folder, name="lines", label_a=True, stray_label=None, second_a=False, metal4=False,
          slanted=False):
    """Net A: a Metal1 line over a floating poly and its own diffusion, with a Metal2 line
    across two other Metal1 lines, B (1 um above A) and C (shielded by B), and beside the
    Metal2 line of D (1 um to its right)."""
    drawing = Drawing(name)

    # Draw the Metal1 lines of A, B and C
    drawing.draw(METAL1, 0, 0, 10, 0.5)
    drawing.draw(METAL1, 0, 1.5, 10, 2.0)
    drawing.draw(METAL1, 0, 3.0, 10, 3.5)

    # Draw A's Metal2 and its via, and the Metal2 of D
    drawing.draw(METAL2, 2, -2, 3, 5)
    drawing.draw(VIA1, 2.3, 0.1, 2.7, 0.4)
    drawing.draw(METAL2, 4, -2, 5, 5)

    # Put a floating poly and A's own diffusion under A
    drawing.draw(GATPOLY, 6, -0.5, 7, 1.0)
    drawing.draw(ACTIV, 7.5, -0.5, 9.5, 1.0)
    drawing.draw(CONT, 8.4, 0.15, 8.6, 0.35)

    # Label the nets
    if label_a:
        drawing.label(METAL1_TEXT, "A", 1, 0.25)
    drawing.label(METAL1_TEXT, "B", 1, 1.75)
    drawing.label(METAL1_TEXT, "C", 1, 3.25)
    drawing.label(METAL2_TEXT, "D", 4.5, 0)

    # Add the faults that a case asks for
    if stray_label:
        drawing.label(METAL1_TEXT, stray_label, 12, 12)
    if second_a:
        drawing.label(METAL1_TEXT, "A", 1, 1.75)
    if metal4:
        drawing.draw(VIA2, 2.3, 4.3, 2.7, 4.7)
        drawing.draw(METAL3, 2, 4, 6, 5)
        drawing.draw(VIA3, 5.3, 4.3, 5.7, 4.7)
        drawing.draw(METAL4, 5, 4, 8, 5)
    if slanted:
        drawing.polygon(METAL1, [(0, 0), (-1, 0), (0, 0.5)])
    return drawing.write(folder)
