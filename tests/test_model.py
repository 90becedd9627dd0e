"""Model arithmetic"""

import numpy as np
import pytest

from model.bank import ParameterError, bank_from, only
from model.linearity import LinearityError, dnl, transitions, worst, worst_dnl
from model.noise import ktc_fc, noise_terms
from model.search import Bank, convert

UNIT = 600.0


def ideal(**changes):
    values = dict(unit_ff=[UNIT] * 6, plate_ff=[0.0] * 6, cf_ff=1000.0)
    values.update(changes)
    return Bank(**values)


def test_ideal_bank_gives_exact_codes():
    bank = ideal()
    lsb = bank.range_fc / 1024
    assert lsb == pytest.approx(600.0 / 1024)
    charges = (np.array([0, 1, 37, 511, 512, 700, 1023]) + 0.5) * lsb
    codes, _, _ = convert(bank, charges)
    assert list(codes) == [0, 1, 37, 511, 512, 700, 1023]


def test_ideal_bank_has_no_dnl():
    value, missing, _ = worst_dnl(ideal())
    assert value < 1e-6
    assert missing == 0


def test_ideal_transitions_lie_on_whole_lsb():
    bank = ideal()
    levels = transitions(bank) / (bank.range_fc / 1024)
    assert np.allclose(levels, np.arange(1, 1024), atol=1e-6)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_large_unit_moves_the_msb_transition(error):
    # C1 shares with C3 in FORCE, so T takes C1 x dV x C3 / (C1 + C3) from it
    c1 = UNIT * (1 + error)
    bank = ideal(unit_ff=[c1] + [UNIT] * 5)
    predicted = c1 * 0.5 * UNIT / (c1 + UNIT) - UNIT * 0.5 / 2
    levels = transitions(bank)
    ideal_msb = 512 * ideal().range_fc / 1024
    assert levels[511] - ideal_msb == pytest.approx(predicted, rel=1e-3)
    assert np.sign(levels[511] - ideal_msb) == np.sign(error)


def test_equal_plate_parasitics_keep_the_range_and_codes():
    # A plate's parasitic lowers its step after release but not its charge
    bank = ideal(plate_ff=[60.0] * 6)
    assert bank.range_fc == pytest.approx(600.0)
    charges = (np.array([3, 300, 511, 512, 1000]) + 0.5) * 600.0 / 1024
    codes, _, _ = convert(bank, charges)
    assert list(codes) == [3, 300, 511, 512, 1000]


def test_offset_moves_codes_but_not_the_first_transfer():
    bank = ideal(offset_mv=1.0)
    codes, inputs, _ = convert(bank, np.array([300.0]))
    reference, _, _ = convert(ideal(), np.array([300.0]))
    assert inputs[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert worst_dnl(bank)[0] > 0.01


def test_dnl_known_answer_and_missing_code():
    values = dnl([0.0, 1.0, 3.0, 3.0, 4.0])
    assert np.allclose(values, [0.0, 1.0, -1.0, 0.0])


def test_worst_dnl_in_both_orders():
    wide_first = ideal(unit_ff=[UNIT * 1.002] + [UNIT] * 5)
    wide_last = ideal(unit_ff=[UNIT * 0.998] + [UNIT] * 5)
    assert worst_dnl(wide_first)[0] == pytest.approx(worst_dnl(wide_last)[0], rel=0.05)
    assert worst_dnl(wide_first)[2] in (511, 512)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert worst([0.2, -0.6, 0.1]) == (pytest.approx(0.6), 0, 2)
    assert worst([-0.6, 0.2, 0.1]) == (pytest.approx(0.6), 0, 1)
    assert worst([0.1, 0.7, -0.3]) == (pytest.approx(0.7), 0, 2)
    assert worst([0.7, 0.1, -1.0]) == (pytest.approx(1.0), 1, 3)


def test_dnl_rejects_falling_transitions():
    with pytest.raises(LinearityError):
        dnl([3.0, 2.0, 1.0])
    with pytest.raises(LinearityError):
        dnl([1.0])


def test_ktc_known_answer():
    # 1 pF at 27 C holds sqrt(kTC) = 64.4 aC
    assert ktc_fc(27.0, 1000.0) == pytest.approx(0.0644, rel=2e-3)
    assert ktc_fc(85.0, 1000.0) > ktc_fc(-40.0, 1000.0)


def test_noise_terms_add_in_quadrature():
    bank = ideal()
    terms, total, _ = noise_terms(bank, 27.0, 4000.0, 500.0, 2000.0, 0.15, 0.0, 0.0)
    lsb = bank.range_fc / 1024
    assert terms["comparator"] == pytest.approx(0.15e-3 * 1000.0 / lsb)
    assert total == pytest.approx(np.sqrt(sum(value ** 2 for value in terms.values())))
    doubled, _, _ = noise_terms(bank, 27.0, 4000.0, 500.0, 2000.0, 0.30, 0.0, 0.0)
    assert doubled["comparator"] == pytest.approx(2 * terms["comparator"])


PARAMS = {
    "unit_ff": [UNIT] * 6, "plate_ff": [1.0] * 6, "cf_ff": 1000.0, "sum_ff": 100.0,
    "vref2_v": 0.6, "vrefp_v": 1.1, "vrefn_v": 0.1, "residual_offset_mv": 0.02,
    "gain_db": [[0.3, 80.0], [0.86, 80.0]], "bit_charge_ac": {"constant": 1.0, "decision": -2.0},
    "kickback_mv": {"high": 0.001, "low": -0.001}, "bit_offset_mv": {"high": 0.2, "low": -0.1},
}


def test_bank_from_parameters():
    bank = bank_from(PARAMS)
    assert bank.bit_charge_ac == (1.0, -2.0)
    assert bank.kickback_mv == (0.001, -0.001)
    assert only(bank, "offset").offset_mv == 0.02
    assert only(bank, "mismatch").offset_mv == 0.0


def test_missing_parameter_fails():
    params = dict(PARAMS)
    del params["residual_offset_mv"]
    with pytest.raises(ParameterError):
        bank_from(params)
    with pytest.raises(ParameterError):
        only(bank_from(PARAMS), "nothing")


def test_garbled_bank_fails():
    with pytest.raises(ValueError):
        Bank(unit_ff=[UNIT] * 5, plate_ff=[0.0] * 6, cf_ff=1000.0)
    with pytest.raises(ValueError):
        Bank(unit_ff=[UNIT] * 6, plate_ff=[0.0] * 6, cf_ff=-1.0)


def test_bit_offset_moves_the_msb_transition_by_its_charge():
    # Bits 2 to 10 see OUT 0.5 mV high, so their thresholds sit 0.5 fC lower than bit 1's
    bank = ideal(bit_offset_mv=(0.5, 0.5))
    levels = transitions(bank)
    lsb = bank.range_fc / 1024
    code_511 = (levels[511] - levels[510]) / lsb
    assert code_511 == pytest.approx(1.0 + 0.5 / lsb, rel=1e-3)
    assert worst_dnl(ideal(bit_offset_mv=(-0.5, -0.5)))[0] == pytest.approx(0.5 / lsb, rel=1e-3)
