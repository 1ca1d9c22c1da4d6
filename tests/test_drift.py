import pytest

from gosmet.drift_bench import (DriftError, body_factor, body_tc1, drift_pct, head_factor, iso_pw_kit, resistor,
                                scaled_length, well_factor, well_segments, well_shift, well_width_effective,
                                with_length, with_well_scale)

# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 at the typical sheet resistance, tc2 = 2.7e-6, tnom = 25
TYPICAL_SHEET = 2000.0
VTOI_LINE = "xr SOURCE VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190.2    ; 600 kohm at tt in one strip\n"
PAIR = """xr SOURCE WELL VSS sky130_fd_pr__res_xhigh_po w=0.69 l=72.3
r_well1 WELL WELL1 rnwell w=2 l=54.7    ; first segment
r_well2 WELL1 VSS rnwell w=2 l=40
xd_well0 VSS WELL sky130_fd_pr__model__parasitic__diode_pd2nw area=54.7 perim=55.7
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


# N-WELL SECTION

def test_well_reference_moved_by_hand():
    # rnwell: tc1 = 1.483e-3, tc2 = 7.824e-6, about 30 C in the kit and 27 C in ngspice
    assert well_factor(85.0, 30.0) == pytest.approx(1 + 1.483e-3 * 55 + 7.824e-6 * 3025)
    assert well_shift(27.0) == pytest.approx(1 - 1.483e-3 * 3 + 7.824e-6 * 9)
    assert well_shift(85.0) == pytest.approx((1 + 1.483e-3 * 55 + 7.824e-6 * 3025) / (1 + 1.483e-3 * 58 + 7.824e-6 * 3364))
    # moving the reference up lowers the resistance, by less when hot
    assert well_shift(0.0) < 1.0 and well_shift(85.0) < well_shift(0.0)


def test_well_width_follows_active_cd():
    # dw = -sw_activecd / 2: ff (-0.0225 um) narrows the well and raises R, ss widens it
    assert well_width_effective(2.0, -0.0225) == pytest.approx(1.9775)
    assert well_width_effective(2.0, 0.0225) == pytest.approx(2.0225)


def test_iso_pw_formula_by_hand():
    # 3816 ohm/sq, (l + 0.52) / w squares, tc1 = 3.531e-3 and tc2 = 7.238e-6 about 30 C
    assert iso_pw_kit(30.0, 3816.0) == pytest.approx(3816 * 100.52 / 2.65)
    assert iso_pw_kit(85.0, 3816.0) == pytest.approx(3816 * 100.52 / 2.65 * (1 + 3.531e-3 * 55 + 7.238e-6 * 3025))


def test_well_segments_read_and_scaled():
    assert well_segments(PAIR) == (2.0, [54.7, 40.0])
    assert well_segments(VTOI_LINE) == (0.0, [])
    scaled = with_well_scale(PAIR, 0.5)
    assert well_segments(scaled) == (2.0, [pytest.approx(27.35), pytest.approx(20.0)])
    # xr and the junction diodes keep their sizes
    assert resistor(scaled) == ("xr", 0.69, 72.3)
    assert "area=54.7 perim=55.7" in scaled
    assert "; first segment" in scaled


def test_well_segments_of_two_widths_fail():
    with pytest.raises(DriftError):
        well_segments(PAIR.replace("rnwell w=2 l=40", "rnwell w=1 l=40"))


def test_well_segment_without_width_fails():
    with pytest.raises(DriftError):
        well_segments(PAIR.replace("rnwell w=2 l=40", "rnwell l=40"))
