"""The mismatch record from synthetic run folders."""
import csv

import pytest

from fujim import mismatch


def sample(root, corner, n, text):
    folder = root / corner / "spec" / "top" / ("%s_sample_%d" % (corner, n))
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)


GOOD = "va_err_pct = 1.25\nvx_err_mv = 3.5\nfunction_ok = 1\nidd_ma = 1.2\n"


def test_each_sample_in_order_with_its_figures(tmp_path):
    sample(tmp_path, "tt", 2, GOOD.replace("1.25", "2.75"))
    sample(tmp_path, "tt", 1, GOOD)
    sample(tmp_path, "ss_cold", 1, GOOD.replace("3.5", "-4.5"))
    rows = mismatch.collect(str(tmp_path))
    assert [(r["corner"], r["sample"]) for r in rows] == [("ss_cold", 1), ("tt", 1), ("tt", 2)]
    assert rows[0]["vx_err_mv"] == -4.5 and rows[1]["va_err_pct"] == 1.25 and rows[2]["va_err_pct"] == 2.75


def test_a_failed_sample_stays_in_the_record(tmp_path):
    sample(tmp_path, "tt", 1, GOOD)
    sample(tmp_path, "tt", 2, None)
    sample(tmp_path, "tt", 3, "va_err_pct = 1.0\n")
    out = tmp_path / "m.csv"
    assert mismatch.main([str(tmp_path), str(out)]) == 1
    rows = list(csv.DictReader(open(out)))
    assert [r["status"] for r in rows] == ["ok", "failed: no command.log: the run did not finish",
                                           "failed: no vx_err_mv, function_ok in command.log"]
    assert rows[1]["va_err_pct"] == ""


def test_garbled_figure_or_no_sample_fails(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.collect(str(tmp_path / "none"))
    sample(tmp_path, "tt", 1, GOOD.replace("1.25", "1.2x"))
    with pytest.raises(mismatch.RecordError):
        mismatch.collect(str(tmp_path))
    assert mismatch.main([str(tmp_path), str(tmp_path / "m.csv")]) == 1
