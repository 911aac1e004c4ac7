# ----------------------------------------------------------------------
# test_mismatch.py  Pelgrom fit on known data and against the kit
# ----------------------------------------------------------------------

import dataclasses
import json
import math

import numpy as np
import pytest

from eisdrive import kit
from eisdrive.characterisation import mismatch

SIZES = (0.5, 0.8, 1.25, 2.0, 3.2)


def synthetic(a_vt_mv, a_beta_pct, sizes=SIZES, samples=200, seed=7, exact=False):
    """Square-law pairs with known per-device VT and current-factor sigmas.

    With exact set, each size's pair differences are scaled to the sample
    sigma that the coefficients give, so the fit must return them exactly.
    """
    generator = np.random.default_rng(seed)
    overdrive, beta = 0.4, 1e-4
    data = {}
    for size in sizes:
        sigma_vt = a_vt_mv * 1e-3 / size
        sigma_beta = a_beta_pct / 100 / size
        d_vt = generator.standard_normal((samples, 2)) * sigma_vt
        d_beta = generator.standard_normal((samples, 2)) * sigma_beta
        if exact:
            for values, sigma in ((d_vt, sigma_vt), (d_beta, sigma_beta)):
                values[:, 1] = 0
                values[:, 0] *= sigma * math.sqrt(2) / np.std(values[:, 0], ddof=1)
        vth = 0.3 + d_vt
        # a small signal, so that the linear split of dI/I is exact enough
        ids = beta * (1 + d_beta) * (overdrive - d_vt) ** 2
        gm = 2 * ids / (overdrive - d_vt)
        data[size] = {"vth": vth, "ids": ids, "gm": gm}
    return data


# ---------------------------------------------------------------- fit

def test_fit_recovers_known_coefficients():
    # 2,000 pairs a size hold the fit's own spread under 1 %
    data = synthetic(3.0, 0.6, samples=2000)
    sigma_vt, sigma_beta = zip(*(mismatch.pair_sigmas(data[size]) for size in SIZES))
    assert mismatch.fit(SIZES, sigma_vt) * 1e3 == pytest.approx(3.0, rel=0.05)
    assert mismatch.fit(SIZES, sigma_beta) * 100 == pytest.approx(0.6, rel=0.08)


def test_fit_is_exact_on_exact_data():
    data = synthetic(2.2, 0.5, exact=True)
    sigma_vt, sigma_beta = zip(*(mismatch.pair_sigmas(data[size]) for size in SIZES))
    assert mismatch.fit(SIZES, sigma_vt) * 1e3 == pytest.approx(2.2, rel=1e-3)
    assert mismatch.fit(SIZES, sigma_beta) * 100 == pytest.approx(0.5, rel=2e-2)


def test_fit_does_not_depend_on_order():
    sigmas = [4.0 / size for size in SIZES]
    forward = mismatch.fit(SIZES, sigmas)
    backward = mismatch.fit(SIZES[::-1], sigmas[::-1])
    assert forward == pytest.approx(backward) == pytest.approx(4.0)


@pytest.mark.parametrize("sizes, sigmas", [
    ((0.5,), (1.0,)),
    ((0.5, 1.0), (1.0,)),
    ((0.5, 1.0), (1.0, 0.0)),
    ((0.5, 1.0), (1.0, float("nan"))),
])
def test_fit_refuses_bad_input(sizes, sigmas):
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit(sizes, sigmas)


def test_pair_data_with_no_current_is_refused():
    data = synthetic(3.0, 0.6)[SIZES[0]]
    data["ids"][3, 1] = 0.0
    with pytest.raises(mismatch.MismatchError, match="non-positive current"):
        mismatch.pair_sigmas(data)


# ---------------------------------------------------------------- against the kit

def test_kit_coefficients_by_hand():
    pmos = mismatch.kit_coefficients("sg13_lv_pmos")
    assert pmos == pytest.approx({"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9})
    a_vt, a_beta = mismatch.kit_expectation(pmos)
    # sqrt(0.33^2 + 0.4^2 + 0.2^2) % um for a square device
    assert a_vt == pytest.approx(2.2)
    assert a_beta == pytest.approx(0.5558, abs=1e-4)


@pytest.mark.parametrize("line, words", [
    (".param sg13g2_lv_pmos_dw_mm      = 4e-9", "expected one definition, found 0"),
    (".param sg13g2_lv_pmos_dl_mm      = 2e-9", "expected one definition, found 2"),
])
def test_damaged_kit_file_is_refused(tmp_path, line, words):
    text = (kit.models() / mismatch.KIT_FILE).read_text()
    assert line in text
    changed = text.replace(line, "") if "found 0" in words else text.replace(line, line + "\n" + line)
    path = tmp_path / mismatch.KIT_FILE
    path.write_text(changed)
    with pytest.raises(mismatch.MismatchError) as caught:
        mismatch.kit_coefficients("sg13_lv_pmos", path)
    assert str(path) in str(caught.value) and words in str(caught.value)


def test_garbled_kit_value_is_refused(tmp_path):
    text = (kit.models() / mismatch.KIT_FILE).read_text()
    path = tmp_path / mismatch.KIT_FILE
    path.write_text(text.replace("sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = 0.0o5"))
    with pytest.raises(mismatch.MismatchError, match="is not a number"):
        mismatch.kit_coefficients("sg13_lv_nmos", path)


class Pairs:
    sizes_um = SIZES


@pytest.mark.parametrize("scale, fails", [(1.0, False), (1.149, False), (1.151, True), (0.851, False),
                                          (0.849, True)])
def test_agreement_with_the_kit_at_its_limit(scale, fails):
    kit_vt, kit_beta = mismatch.kit_expectation(mismatch.kit_coefficients("sg13_lv_nmos"))
    data = synthetic(kit_vt * scale, kit_beta, exact=True)
    report, faults = mismatch.characterise(Pairs, {"sg13_lv_nmos": data})
    assert report["sg13_lv_nmos"]["a_vt_difference"] == pytest.approx(abs(scale - 1), abs=2e-3)
    assert bool(faults) == fails
    if fails:
        assert "A_VT" in faults[0] and "sg13_lv_nmos" in faults[0]


# ---------------------------------------------------------------- stage

@pytest.fixture(scope="module")
def fitted(characterisation, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    path = mismatch.build(characterisation, folder / "tables", folder / "runs", jobs=2)
    return folder, path


def test_stage_agrees_with_the_kit(fitted):
    report = json.loads(fitted[1].read_text())
    assert sorted(report["devices"]) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    for entry in report["devices"].values():
        assert entry["a_vt_difference"] <= mismatch.AGREEMENT
        assert entry["a_beta_difference"] <= mismatch.AGREEMENT
        assert len(entry["sizes_um"]) == 5


def test_stage_is_repeatable_and_reused(fitted, characterisation, monkeypatch, capsys):
    folder, path = fitted
    before = path.read_bytes()

    def refuse(*arguments):
        raise AssertionError("ngspice ran although the fit was stored")

    monkeypatch.setattr(mismatch.spice, "run", refuse)
    assert mismatch.build(characterisation, folder / "tables", folder / "runs") == path
    assert path.read_bytes() == before
    assert "reused" in capsys.readouterr().err


def test_seed_sets_the_draws(characterisation, fitted, tmp_path):
    # the same seed twice gives the same sigmas, another seed others
    folder, path = fitted
    first = json.loads(path.read_text())["devices"]["sg13_lv_pmos"]["sigma_vt_mv"]
    pairs = dataclasses.replace(characterisation.pairs, sizes_um=characterisation.pairs.sizes_um[:2])
    for seed, same in ((pairs.seed, True), (pairs.seed + 1, False)):
        data = mismatch.measure(dataclasses.replace(pairs, seed=seed), "sg13_lv_pmos", tmp_path / f"seed{seed}")
        sigmas = [mismatch.pair_sigmas(data[size])[0] * 1e3 for size in pairs.sizes_um]
        assert (sigmas == pytest.approx(first[:2], rel=1e-9)) == same


def test_disagreeing_fit_writes_nothing(characterisation, monkeypatch, tmp_path):
    kit_vt, kit_beta = mismatch.kit_expectation(mismatch.kit_coefficients("sg13_lv_pmos"))
    monkeypatch.setattr(mismatch, "measure", lambda pairs, device, runs: synthetic(kit_vt * 1.3, kit_beta,
                                                                                    exact=True))
    with pytest.raises(mismatch.MismatchError, match="nothing was written"):
        mismatch.build(characterisation, tmp_path / "tables", tmp_path / "runs")
    assert not (tmp_path / "tables").exists()
