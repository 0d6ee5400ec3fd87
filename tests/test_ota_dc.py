import shutil

import pytest

from conftest import CASES, post

TABLES = ["margins_low.txt", "margins_mid.txt", "margins_high.txt"]
MARGINS = {
    "margin_pair_mv": 220.0, "margin_tail_mv": 150.0, "margin_sources_mv": 110.0,
    "margin_pcascodes_mv": 50.0, "margin_ncascodes_mv": 40.0, "margin_sinks_mv": 130.0,
}
GAINS = {"gain_0p4_db": 95.5, "gain_0p6_db": 91.0, "gain_0p8_db": 81.25}
SERVO = {"servo_error_mv": 0.009}  # 0.599991 V held at +-0.6 V, against 0.000442 mV at 0 V


def run_folder(folder, netlist="ota_core_schematic.spice"):
    shutil.copy(CASES / netlist, folder / "cells.spice")
    for table in TABLES + ["gain_points.txt", "held.txt"]:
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
    assert figures == pytest.approx({**GAINS, **SERVO, **MARGINS})


# KNOWN GAINS
# Least gain of the case over each range: 95.5 dB at +0.4 V within 0.4 V (96 at -0.3), 91 dB at
# +0.55 V within 0.6 V (92.5 at -0.6; the 70 and 75 dB at -0.75 and +0.65 V lie outside), and
# 81.25 dB at +0.8 V against 84.5 at -0.8 V.
def test_mirrored_gains_give_the_same_least(tmp_path):
    run_folder(tmp_path)
    lines = (CASES / "gain_points.txt").read_text().splitlines()
    mirrored = [lines[0]] + [f"{-float(target):g} {gain}" for target, gain in map(str.split, lines[1:])]
    (tmp_path / "gain_points.txt").write_text("\n".join(mirrored) + "\n")
    code, figures, message = post("ota_dc", tmp_path)
    assert code == 0, message
    assert figures == pytest.approx({**GAINS, **SERVO, **MARGINS})


@pytest.mark.parametrize("old, new, says", [
    ("0.55 91\n", "", "missing targets [0.55]"),
    ("0.55 91\n", "0.55 \n", "no value on the line '0.55'"),
    ("0.55 91\n", "0.55 9l\n", "unreadable line"),
    ("0.55 91\n", "0.55 nan\n", "not finite"),
    ("0.55 91\n", "0.55 91\n0.55 91\n", "0.55 V appears twice"),
    ("0.55 91\n", "0.85 91\n", "unexpected [0.85]"),
    ("target gain_db", "target gain", "the first line"),
])
def test_broken_gain_table_fails(tmp_path, old, new, says):
    run_folder(tmp_path)
    edit(tmp_path / "gain_points.txt", old, new)
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert says in message


# A low-gain OTA cannot hold its target, and its gain must still be printed.
@pytest.mark.parametrize("old, new, error", [
    ("0.6 0.599992", "0.6 0.5985", 1.5),
    ("-0.6 -0.599991", "-0.6 -0.5965", 3.5),
])
def test_servo_error_is_the_worst_target(tmp_path, old, new, error):
    run_folder(tmp_path)
    edit(tmp_path / "held.txt", old, new)
    code, figures, message = post("ota_dc", tmp_path)
    assert code == 0, message
    assert figures["servo_error_mv"] == pytest.approx(error)
    assert figures["gain_0p6_db"] == pytest.approx(91.0)


@pytest.mark.parametrize("old, new, says", [
    ("0 -4.41734E-07\n", "", "missing targets [0.0]"),
    ("0 -4.41734E-07\n", "0 \n", "no value on the line '0'"),
])
def test_broken_held_table_fails(tmp_path, old, new, says):
    run_folder(tmp_path)
    edit(tmp_path / "held.txt", old, new)
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert says in message


@pytest.mark.parametrize("name", ["gain_points.txt", "held.txt"])
def test_missing_point_table_fails(tmp_path, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    code, figures, message = post("ota_dc", tmp_path)
    assert code != 0 and not figures
    assert f"{name}: no such table" in message


def test_dummy_and_booster_are_left_out(tmp_path):
    run_folder(tmp_path)
    last = "      vdsat                  0.12                  0.05                   0.3"
    for table in TABLES:
        edit(tmp_path / table, last, last.replace("0.05", "0.95").replace("0.3", "0.9"))
    code, figures, message = post("ota_dc", tmp_path)
    assert code == 0, message
    assert min(value for name, value in figures.items() if name.startswith("margin_")) == pytest.approx(40.0)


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
