import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("dips", Path(__file__).with_name("dips.py"))
dips = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dips)

LOG = """released_us = 107.28
dip_v = 2.55
dip_us = 10
low_us = {first}
dip_v = 2.4
dip_us = 5
low_us = {second}
shortest_2v55_us = 10
shortest_2v40_us = 5
"""


def write(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.log").write_text(text)


def test_least_low_time_in_either_order(tmp_path):
    write(tmp_path, "fs_m40_cload_20f", LOG.format(first=63.7, second=92.4))
    write(tmp_path, "fs_m40_cload_1p", LOG.format(first=92.4, second=63.7))
    rows = {row[1]: row for row in dips.table(tmp_path)}
    assert rows["20f"] == ("fs_m40", "20f", 10.0, 5.0, 63.7, 2.55, 10.0)
    assert rows["1p"] == ("fs_m40", "1p", 10.0, 5.0, 63.7, 2.4, 5.0)
    assert dips.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("text", ["", LOG.format(first=63.7, second=92.4).replace("shortest_2v40_us = 5\n", ""),
                                  LOG.format(first="nan?", second=92.4), LOG.format(first=63.7, second=92.4).replace("dip_us = 5\n", ""),
                                  "shortest_2v55_us = 0\nshortest_2v40_us = 0\n"])
def test_missing_or_garbled_log_fails(tmp_path, text):
    write(tmp_path, "tt_27_cload_20f", text)
    with pytest.raises(dips.DipError):
        dips.table(tmp_path)
    assert dips.main([str(tmp_path)]) == 1


def test_no_runs_or_bad_folder_name_fails(tmp_path):
    with pytest.raises(dips.DipError, match="no dip runs"):
        dips.table(tmp_path)
    write(tmp_path, "tt_27", LOG.format(first=63.7, second=92.4))
    with pytest.raises(dips.DipError, match="not a corner and load"):
        dips.table(tmp_path)
