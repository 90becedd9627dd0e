"""Agreement bench arithmetic"""

import pytest

from model.agreement import (CHARGES_FC, AgreementError, code_errors, frame_deck, read_code,
                             worst_difference)

CASES = "tests/cases"


def test_reads_the_frame_code():
    assert read_code(f"{CASES}/agreement_frame_512.log") == 512


@pytest.mark.parametrize("name", ["agreement_frame_garbled.log", "agreement_frame_error.log", "no_such.log"])
def test_garbled_missing_or_failed_frame_fails(name):
    with pytest.raises((AgreementError, OSError)):
        read_code(f"{CASES}/{name}")


def test_failed_run_fails():
    with pytest.raises(AgreementError):
        read_code(f"{CASES}/agreement_frame_512.log", returncode=1)


def test_code_errors_known_answer():
    # The line runs through 10 fC (code 20) and 490 fC (code 980): 2 codes a fC
    charges = [10.0, 250.0, 490.0]
    assert list(code_errors(charges, [20, 503, 980])) == pytest.approx([0.0, 3.0, 0.0])
    assert list(code_errors(charges, [20, 497, 980])) == pytest.approx([0.0, -3.0, 0.0])


def test_worst_difference_in_both_orders():
    charges = [10.0, 250.0, 300.0, 490.0]
    first = [20, 503, 599, 980]
    second = [20, 500, 600, 980]
    assert worst_difference(charges, first, second) == pytest.approx(3.0)
    assert worst_difference(charges, second, first) == pytest.approx(3.0)


def test_falling_codes_fail():
    with pytest.raises(AgreementError):
        code_errors([10.0, 490.0], [900, 20])


def test_frame_deck_sets_the_charge_and_includes():
    deck = frame_deck("/run/header.spice", "/run/cells.spice", CHARGES_FC[2])
    assert ".param qburst=298\n" in deck
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert "$ROOT" not in deck and "../spice/channel.spice" not in deck
