# ----------------------------------------------------------------------
# test_enclosure.py  Tap rings around the array, on hand-built layouts
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from eisdrive.layout import enclosure

GAP = 210   # Act.b, the least diffusion space


def ring(inner, width):
    x1, y1, x2, y2 = inner
    return [(x1 - width, y1 - width, x1, y2 + width), (x2, y1 - width, x2 + width, y2 + width),
            (x1, y1 - width, x2, y1), (x1, y2, x2, y2 + width)]


def write(path, ntap_gap=False, ptap_gap=False, partial=False, nmos=False,
          layers=("Activ", "GatPoly", "pSD", "NWell")):
    """Two PMOS strips in an n-well, an n-tap ring inside the well and a p-tap ring outside it, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stepsine_array")
    index = {name: layout.layer(*spec) for name, spec in (
        ("Activ", enclosure.ACTIV), ("GatPoly", enclosure.GATPOLY), ("pSD", enclosure.PSD),
        ("NWell", enclosure.NWELL))}

    def box(name, x1, y1, x2, y2):
        if name in layers:
            cell.shapes(index[name]).insert(db.Box(x1, y1, x2, y2))

    for x in (0, 2000):
        box("Activ", x, 0, x + 300, 3000)
        box("pSD", x - 300, -300, x + 600, 3300)
        box("GatPoly", x - 180, 1000, x + 480, 1500)
    if partial:
        # the second strip stands outside both rings
        box("Activ", 6000, 0, 6300, 3000)
        box("pSD", 5700, -300, 6600, 3300)
        box("GatPoly", 5820, 1000, 6480, 1500)
        box("NWell", 5400, -600, 6900, 3600)
    if nmos:
        # an NMOS outside the n-well but inside the p-tap ring, as the drivers will stand
        box("Activ", 3900, 0, 4000, 300)
        box("GatPoly", 3930, -200, 3970, 500)
    inner = (-1000, -1000, 3300, 4000)
    for number, side in enumerate(ring(inner, 300)):
        if ntap_gap and number == 0:
            middle = (side[1] + side[3]) // 2
            box("Activ", side[0], side[1], side[2], middle - GAP // 2)
            box("Activ", side[0], middle + GAP // 2, side[2], side[3])
        else:
            box("Activ", *side)
    box("NWell", -1540, -1540, 3840, 4540)
    outer = (-1780, -1780, 4080, 4780)
    for number, side in enumerate(ring(outer, 300)):
        if ptap_gap and number == 3:
            middle = (side[0] + side[2]) // 2
            parts = [(side[0], side[1], middle - GAP // 2, side[3]), (middle + GAP // 2, side[1], side[2], side[3])]
        else:
            parts = [side]
        for part in parts:
            box("Activ", *part)
            box("pSD", part[0] - 30, part[1] - 30, part[2] + 30, part[3] + 30)
    layout.write(str(path))
    return path


def test_closed_rings_pass(tmp_path):
    assert enclosure.check(write(tmp_path / "closed.gds"), "stepsine_array") == []
    assert enclosure.main([str(tmp_path / "closed.gds")]) == 0


@pytest.mark.parametrize("change, words", [
    (dict(ntap_gap=True), ["no closed n-tap ring"]),
    (dict(ptap_gap=True), ["no closed p-tap ring"]),
    (dict(partial=True), ["no closed n-tap ring", "no closed p-tap ring"]),
])
def test_open_or_partial_rings_fail(change, words, tmp_path):
    failures = enclosure.check(write(tmp_path / "bad.gds", **change), "stepsine_array")
    assert len(failures) == len(words)
    for failure, word in zip(failures, words):
        assert failure.startswith(word)
    assert enclosure.main([str(tmp_path / "bad.gds")]) == 1


def test_missing_layout_or_layer_cannot_pass(tmp_path, capsys):
    assert enclosure.main([str(tmp_path / "absent.gds")]) == 2
    assert "file not found" in capsys.readouterr().err
    path = write(tmp_path / "no_psd.gds", layers=("Activ", "GatPoly", "NWell"))
    assert enclosure.main([str(path)]) == 2
    assert "has no pSD (14/0)" in capsys.readouterr().err
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    assert enclosure.main([str(tmp_path / "garbled.gds")]) == 2
    assert enclosure.main([str(write(tmp_path / "closed.gds")), "--cell", "stepsine_other"]) == 2


def test_nmos_outside_the_well_needs_only_the_p_tap_ring(tmp_path):
    assert enclosure.check(write(tmp_path / "nmos.gds", nmos=True), "stepsine_array") == []
