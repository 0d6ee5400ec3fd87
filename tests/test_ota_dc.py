import shutil

import pytest

from conftest import CASES, post

TABLES = ["margins_low.txt", "margins_mid.txt", "margins_high.txt"]


def run_folder(folder, netlist="ota_core_schematic.spice"):
    shutil.copy(CASES / netlist, folder / "cells.spice")
    for table in TABLES:
        shutil.copy(CASES / table, folder / table)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path.name} exactly once"
    path.write_text(text.replace(old, new))


# KNOWN TABLES
# Least |vds| - |vdsat| of each group over the three tables, read off the cases:
# pair 0.32 - 0.10 (xinn, high), tail 0.30 - 0.15 (mid), sources 0.31 - 0.20 (xsrcn, high),
# pcascodes 0.20 - 0.15 (xpcasp, low), ncascodes 0.14 - 0.10 (xncasn, high),
# sinks 0.25 - 0.12 (xsinkcmn, low, a name cut at 21 characters).
def test_least_margin_of_each_group(tmp_path):
    run_folder(tmp_path)
    code, figures, message = post("ota_dc", tmp_path)
    assert code == 0, message
    assert figures == pytest.approx({
        "margin_pair_mv": 220.0, "margin_tail_mv": 150.0, "margin_sources_mv": 110.0,
        "margin_pcascodes_mv": 50.0, "margin_ncascodes_mv": 40.0, "margin_sinks_mv": 130.0,
    })


def test_dummy_and_booster_are_left_out(tmp_path):
    run_folder(tmp_path)
    last = "      vdsat                  0.12                  0.05                   0.3"
    for table in TABLES:
        edit(tmp_path / table, last, last.replace("0.05", "0.95").replace("0.3", "0.9"))
    code, figures, message = post("ota_dc", tmp_path)
    assert code == 0, message
    assert min(figures.values()) == pytest.approx(40.0)


# BROKEN RUN FOLDERS
def test_missing_table_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "margins_high.txt").unlink()
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert "margins_high.txt: no such device table" in message


def test_missing_netlist_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert "cells.spice" in message


@pytest.mark.parametrize("old, new, says", [
    (".subckt ota_core", ".subckt ota_main", "no ota_core"),
    ("xtail tail vbn tailsource", "xtail tail vbp tailsource", "no device of the groups tail"),
    ("xsinkcmp sinkp cmc", "xsinkcmp sinkp cmfb", "gate on cmfb"),
])
def test_broken_netlist_fails(tmp_path, old, new, says):
    run_folder(tmp_path)
    edit(tmp_path / "cells.spice", old, new)
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert says in message


@pytest.mark.parametrize("table, old, new, says", [
    ("margins_high.txt", "0.32", "0.3?", "unreadable"),
    ("margins_high.txt", "0.32", "nan", "not finite"),
    ("margins_low.txt", "-0.2", "-inf", "not finite"),
    ("margins_mid.txt", "  0.15                   0.1                   0.1\n", "  0.15                   0.1\n",
     "2 values for 3 devices"),
    ("margins_low.txt", "device m.xota.xcore.xsrcp.ms", "devic m.xota.xcore.xsrcp.ms", "out of its place"),
    ("margins_mid.txt", "        vds                  -0.5                   0.4                   0.4\n", "",
     "out of its place"),
    ("margins_low.txt", "m.xota.xcore.xtail.ms", "m.xota.xnboostn.xamp.", "no margin for the groups tail"),
])
def test_broken_table_fails(tmp_path, table, old, new, says):
    run_folder(tmp_path)
    edit(tmp_path / table, old, new)
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert says in message


@pytest.mark.parametrize("table", TABLES)
def test_short_table_fails(tmp_path, table):
    run_folder(tmp_path)
    text = (tmp_path / table).read_text()
    (tmp_path / table).write_text(text[:text.rindex("      vdsat")])
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert "ends inside a block" in message


def test_empty_table_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "margins_mid.txt").write_text("")
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert "no vds and vdsat" in message
