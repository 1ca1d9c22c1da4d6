import pytest

from gosmet.drift_bench import (DriftError, body_factor, body_tc1, drift_pct, head_factor, high_po_factor,
                                high_po_section, iso_pw_kit, resistor, scaled_length, well_factor,
                                well_width_effective, with_length)

# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 at the typical sheet resistance, tc2 = 2.7e-6, tnom = 25
TYPICAL_SHEET = 2000.0
VTOI_LINE = "xr SOURCE VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190.2    ; 600 kohm at tt in one strip\n"
PAIR = """xr SOURCE MID VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7    ; about 100 kohm
xr_high MID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=501.7    ; about 500 kohm
"""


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


# PLAIN RESISTORS

def test_well_formula_by_hand():
    # rnwell: tc1 = 1.483e-3, tc2 = 7.824e-6, about 30 C in the kit
    assert well_factor(85.0, 30.0) == pytest.approx(1 + 1.483e-3 * 55 + 7.824e-6 * 3025)
    assert well_factor(0.0, 27.0) == pytest.approx(1 - 1.483e-3 * 27 + 7.824e-6 * 729)


def test_well_width_follows_active_cd():
    # dw = -sw_activecd / 2: ff (-0.0225 um) narrows the well and raises R, ss widens it
    assert well_width_effective(2.0, -0.0225) == pytest.approx(1.9775)
    assert well_width_effective(2.0, 0.0225) == pytest.approx(2.0225)


def test_iso_pw_formula_by_hand():
    # 3816 ohm/sq, (l + 0.52) / w squares, tc1 = 3.531e-3 and tc2 = 7.238e-6 about 30 C
    assert iso_pw_kit(30.0, 3816.0) == pytest.approx(3816 * 100.52 / 2.65)
    assert iso_pw_kit(85.0, 3816.0) == pytest.approx(3816 * 100.52 / 2.65 * (1 + 3.531e-3 * 55 + 7.238e-6 * 3025))


def test_high_po_formula_by_hand():
    # res_high_po body: tc1 = 0.514e-3, tc2 = 1.22e-6 about 30 C
    assert high_po_factor(30.0) == 1.0
    assert high_po_factor(85.0) == pytest.approx(1 + 0.514e-3 * 55 + 1.22e-6 * 3025)
    assert high_po_factor(0.0) == pytest.approx(1 - 0.514e-3 * 30 + 1.22e-6 * 900)


# SERIES PAIR

def test_pair_read_and_scaled():
    assert resistor(PAIR) == ("xr", 0.69, 31.7)
    assert high_po_section(PAIR) == ("xr_high", 0.35, 501.7)
    scaled = with_length(PAIR, 30.0)
    # only the res_xhigh_po strip is redrawn
    assert resistor(scaled) == ("xr", 0.69, 30.0)
    assert high_po_section(scaled) == ("xr_high", 0.35, 501.7)


def test_missing_or_second_section_fails():
    with pytest.raises(DriftError):
        high_po_section(VTOI_LINE)
    with pytest.raises(DriftError):
        high_po_section(PAIR + PAIR.splitlines()[1].replace("xr_high ", "xr_high2 ") + "\n")
