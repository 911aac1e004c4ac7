# ----------------------------------------------------------------------
# rings.py  Closed tap rings around a drawn array
# ----------------------------------------------------------------------

from eisdrive.layout.rules import ACT_ENC_CONT


def ring(cell, active, contact, inner, outer):
    """A closed tap ring of diffusion with a contact row and Metal1 on each side."""
    x1, y1, x2, y2 = outer
    sides = [(x1, y1, inner[0], y2), (inner[2], y1, x2, y2), (x1, y1, x2, inner[1]), (x1, inner[3], x2, y2)]
    for side in sides:
        cell.rect(active, *side)
        cell.rect("m1", *side)
    margin = ACT_ENC_CONT
    for sx1, sy1, sx2, sy2 in sides:
        cell.rect(contact, sx1 + margin, sy1 + margin, sx2 - margin, sy2 - margin)
