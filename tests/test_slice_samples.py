"""Slice mismatch table on known sample logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import slice_samples  # noqa: E402


def sample(run, number, latch, needed, errors=0):
    folder = run / "spec" / "slice" / f"fs_vdd_1.55_sample_{number}"
    folder.mkdir(parents=True)
    lines = [f"latch_mv = {latch}", f"needed_mv = {needed}", f"margin_mv = {latch - needed}", f"errors = {errors}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_smallest_margin_in_both_orders(tmp_path, capsys, order):
    print(f"writing samples in the order {order}")
    margins = {1: (160.0, 12.0), 2: (150.0, -8.0)}
    for number in order:
        sample(tmp_path, number, *margins[number])
    assert slice_samples.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "smallest margin 148.0 mV (sample 1)" in out
    assert "| 2 | 150.0 | -8.0 | 158.0 | 0 |" in out


def test_garbled_sample_fails(tmp_path):
    print("refusing a sample log without its needed figure")
    folder = tmp_path / "spec" / "slice" / "fs_vdd_1.55_sample_3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("latch_mv = 160\nmargin_mv = 160\nerrors = 0\n")
    with pytest.raises(ValueError):
        slice_samples.main(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        slice_samples.main(tmp_path)
