import shutil

import pytest

from arnstage import noise
from arnstage.measure import MeasureError

from conftest import CASES, post

SUMMARY = (CASES / "noise_devices.txt").read_text()
PAIR = "onoise_total.m.xstage.xota.xcore.xinp.msky130_fd_pr__nfet_01v8 = 2.400000e-05"
SWITCH = "onoise_total.m.xstage.xmdac.xswitch1.msky130_fd_pr__nfet_01v8_lvt = 9.000000e-06"


def run_folder(folder, summary=SUMMARY):
    shutil.copy(CASES / "ota_core_schematic.spice", folder / "cells.spice")
    (folder / "noise_devices.txt").write_text(summary)


def edited(old, new):
    assert SUMMARY.count(old) == 1, f"{old!r} is not in the summary exactly once"
    return SUMMARY.replace(old, new)


# KNOWN SUMMARY
# The case adds up to 50 uV, so a group's share is its power over 2500 uV^2:
# pair 24^2 + 18^2 = 900, sources 20^2 = 400, sinks 12^2 + 9^2 = 225, tail 5^2 = 25,
# cascodes 10^2 + 10^2 = 200, boosters 16^2 + 12^2 = 400, switches 9^2 + 12^2 = 225,
# bias 10^2 = 100, other 5^2 = 25 (the drivers; the core dummy adds nothing).
def test_share_of_each_group(tmp_path):
    run_folder(tmp_path)
    code, figures, message = post("noise", tmp_path)
    assert code == 0, message
    assert figures == pytest.approx({
        "share_pair_pct": 36.0, "share_sources_pct": 16.0, "share_sinks_pct": 9.0, "share_tail_pct": 1.0,
        "share_cascodes_pct": 8.0, "share_boosters_pct": 16.0, "share_switches_pct": 9.0,
        "share_bias_pct": 4.0, "share_other_pct": 1.0,
    })


def test_only_element_totals_are_counted():
    total, elements = noise.element_totals(SUMMARY)
    assert total == pytest.approx(50e-6)
    assert len(elements) == 15
    assert not any(name.endswith((".id", ".1overf", "_thermal", "_1overf")) for name in elements)


# BROKEN RUN FOLDERS
def test_missing_summary_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "noise_devices.txt").unlink()
    code, figures, message = post("noise", tmp_path)
    assert code != 0 and not figures
    assert "noise_devices.txt: no such summary" in message


def test_missing_netlist_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, figures, message = post("noise", tmp_path)
    assert code != 0 and not figures
    assert "cells.spice" in message


def test_core_without_a_group_fails(tmp_path):
    run_folder(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().replace("xtail tail vbn", "xtail tail vbp"))
    code, figures, message = post("noise", tmp_path)
    assert code != 0 and not figures
    assert "no device of the groups tail" in message


@pytest.mark.parametrize("old, new, says", [
    ("onoise_total = 5.000000e-05\n", "", "no onoise_total"),
    ("onoise_total = 5.000000e-05", "onoise_total = 6.000000e-05", "not the total"),
    (PAIR, PAIR.replace("= ", ""), "not the total"),
    (PAIR, PAIR[:40], "not the total"),
    ("onoise_total = 5.000000e-05", "onoise_total = nan", "not finite"),
    (PAIR, PAIR.replace("2.400000e-05", "nan"), "not finite"),
    (SWITCH, SWITCH.replace("9.000000e-06", "-9.000000e-06"), "negative"),
])
def test_broken_summary_fails(tmp_path, old, new, says):
    run_folder(tmp_path, edited(old, new))
    code, figures, message = post("noise", tmp_path)
    assert code != 0 and not figures
    assert says in message


def test_garbled_value_fails(tmp_path):
    run_folder(tmp_path, edited(PAIR, PAIR.replace("2.400000e-05", "2.4OOOOOe-05")))
    code, figures, _ = post("noise", tmp_path)
    assert code != 0 and not figures


def test_short_summary_fails(tmp_path):
    run_folder(tmp_path, "\n".join(SUMMARY.splitlines()[:12]) + "\n")
    code, figures, message = post("noise", tmp_path)
    assert code != 0 and not figures
    assert "not the total" in message


def test_empty_summary_fails():
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise.element_totals("")
