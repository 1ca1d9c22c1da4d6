import io

import pytest

from gosmet.records import crossings, figures, mismatch


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_read_only_name_number_lines(tmp_path):
    write_run(tmp_path / "run", "Circuit: x\nspan_ratio = 11.5\nnote = seven\nf_fs_khz = 4.99e+02\n")
    assert figures(tmp_path / "run") == {"span_ratio": 11.5, "f_fs_khz": 499.0}


def test_mismatch_spread_and_failed_sample(tmp_path):
    for sample, value in ((1, 10.0), (2, 12.0), (3, None)):
        write_run(tmp_path / "spec" / "function" / f"tt_sample_{sample}",
                  "" if value is None else f"span_ratio = {value}\n")
    out = io.StringIO()
    mismatch(tmp_path, out)
    text = out.getvalue()
    assert "| span_ratio | 10 | 12 | 11 | 1.414 |" in text
    assert "Failed samples (nothing printed, or an error in a log): 3." in text


def test_a_run_that_printed_then_failed_is_listed(tmp_path):
    write_run(tmp_path / "spec" / "comparator" / "tt", "tdh_fs_ns = 20\n")
    write_run(tmp_path / "spec" / "comparator" / "hot", "tdh_fs_ns = 21\nError: Transient op failed, timestep too small\n")
    out = io.StringIO()
    crossings(tmp_path, out)
    text = out.getvalue()
    assert "| tdh_fs_ns | 21 | 20 |" in text
    assert "are kept above): hot." in text


def test_not_an_output_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch(tmp_path, io.StringIO())


def test_crossings_from_two_runs(tmp_path):
    write_run(tmp_path / "extracted" / "spec" / "comparator" / "hot", "tdh_fs_ns = 21\n")
    write_run(tmp_path / "schematic" / "spec" / "vtoi" / "hot", "offset_mv_50 = 0.3\n")
    out = io.StringIO()
    crossings([tmp_path / "extracted", tmp_path / "schematic"], out)
    text = out.getvalue()
    assert "## comparator" in text and "## vtoi" in text
    assert "| offset_mv_50 | 0.3 |" in text


def test_a_search_measure_listed_in_may_fail_is_not_a_failure(tmp_path):
    miss = "Error: measure  tend  when(WHEN) : out of interval\n"
    write_run(tmp_path / "spec" / "reset_pulse" / "tt", f"{miss}width_us = 2\n")
    write_run(tmp_path / "spec" / "comparator" / "tt", f"{miss}tdh_fs_ns = 20\n")
    write_run(tmp_path / "spec" / "reset_pulse" / "hot", "Error: measure  second  when(WHEN) : out of interval\n")
    out = io.StringIO()
    crossings(tmp_path, out)
    text = out.getvalue()
    assert "## reset_pulse" in text
    # the comparator bench expects no failed measure, and reset_pulse expects none of 'second'
    assert text.count("are kept above)") == 2
    assert "are kept above): tt." in text
    assert "are kept above): hot." in text
