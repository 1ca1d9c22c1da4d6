import pytest

from gosmet import comparison


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_figure_nearest_a_limit_in_both_orders(order):
    values = dict(list({"tt": 0.30, "slow_cold": -0.53, "fast_hot": 0.10}.items())[::order])
    assert comparison.worst(values, -1.0, 1.0) == ("slow_cold", -0.53)
    assert comparison.distance(-0.53, -1.0, 1.0) == pytest.approx(0.47)
    assert comparison.distance(1.2, None, 1.0) == pytest.approx(-0.2)


def test_row_table_moves_and_margin():
    rows = {"trim": ("trim.error_pct", -1.0, 1.0, False)}
    before = {"trim": {"tt": 0.30, "fast_hot": -0.20}}
    after = {"trim": {"tt": 0.32, "fast_hot": -0.26}}
    line, = comparison.row_table(before, after, rows)
    assert line["margin"] == pytest.approx(0.70)
    assert line["allowed"] == pytest.approx(0.07)
    assert line["worst_move"] == pytest.approx(0.02)
    assert line["largest_move"] == pytest.approx(0.06)


def test_where_loses_only_the_reference_overrides():
    assert comparison.plain_where("tt full_step=1e-09 temp=27 sample 3") == "tt temp=27 sample 3"
    assert comparison.plain_run("tt_reference_runs_1.0_temp_27_vdd_1.62") == "tt_temp_27_vdd_1.62"


def test_garbled_values_fail(tmp_path):
    spec = tmp_path / "gosmet" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ntrim,tt,nan?,%,schematic\n")
    with pytest.raises(comparison.ComparisonError):
        comparison.read_values(tmp_path)
    with pytest.raises(comparison.ComparisonError):
        comparison.read_values(tmp_path / "missing")
