import pytest

from gosmet.drift_bench import (DriftError, body_factor, body_tc1, drift_pct, head_factor, resistor,
                                scaled_length, with_length)

# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 at the typical sheet resistance, tc2 = 2.7e-6, tnom = 25
TYPICAL_SHEET = 2000.0
VTOI_LINE = "xr SOURCE VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190.2    ; 600 kohm at tt in one strip\n"


def test_body_tc1_follows_sheet_resistance():
    assert body_tc1(TYPICAL_SHEET) == pytest.approx(-2.47e-3)
    assert body_tc1(2300.0) == pytest.approx(-2.62e-3)


@pytest.mark.parametrize("temperature, factor", [
    (0.0, 1.0634375),       # 1 + 2.47e-3 * 25 + 2.7e-6 * 625
    (25.0, 1.0),
    (85.0, 0.86152),        # 1 - 2.47e-3 * 60 + 2.7e-6 * 3600
])
def test_body_factor_by_hand(temperature, factor):
    assert body_factor(temperature, TYPICAL_SHEET) == pytest.approx(factor, rel=1e-12)


def test_head_factor_by_hand():
    # reshead: tc1 = -4.3e-4, tc2 = -1.3e-5
    assert head_factor(85.0) == pytest.approx(1 - 4.3e-4 * 60 - 1.3e-5 * 3600)
    assert head_factor(25.0) == 1.0


def test_scaled_length_scales_the_body_alone():
    # the body's effective length is l - 0.0592
    assert scaled_length(190.2, 1.0) == pytest.approx(190.2)
    assert scaled_length(190.2, 0.5) - 0.0592 == pytest.approx((190.2 - 0.0592) / 2)


def test_drift_sign_in_both_orders():
    # gain rising with temperature is a positive drift, and falling a negative one
    assert drift_pct(800.0, 850.0, 1000.0) == pytest.approx(100 * 200 / 850)
    assert drift_pct(1000.0, 850.0, 800.0) == pytest.approx(-100 * 200 / 850)


def test_resistor_line_read_and_rewritten():
    assert resistor(VTOI_LINE) == ("xr", 0.69, 190.2)
    text = with_length("* title\n" + VTOI_LINE, 163.869302)
    assert resistor(text) == ("xr", 0.69, 163.869302)
    assert text.startswith("* title\n")


def test_missing_or_second_resistor_fails():
    with pytest.raises(DriftError):
        resistor("* no resistor here\n")
    with pytest.raises(DriftError):
        resistor(VTOI_LINE + VTOI_LINE.replace("xr ", "xr2 "))
