import collections

import pytest

from arnstage import devices
from arnstage.measure import MeasureError

from conftest import CASES

SCHEMATIC = (CASES / "ota_core_schematic.spice").read_text()
EXTRACTED = (CASES / "ota_core_extracted.spice").read_text()
TABLE = (CASES / "margins_mid.txt").read_text()


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the case exactly once"
    return text.replace(old, new)


# NETLIST
def test_schematic_groups():
    assert devices.core_groups(SCHEMATIC) == {
        "xinp": "pair", "xinn": "pair", "xtail": "tail",
        "xsrcp": "sources", "xsrcn": "sources",
        "xpcasp": "pcascodes", "xpcasn": "pcascodes",
        "xncasp": "ncascodes", "xncasn": "ncascodes",
        "xsinkp": "sinks", "xsinkcmp": "sinks", "xsinkn": "sinks", "xsinkcmn": "sinks",
    }


def test_extracted_netlist_falls_into_the_same_groups():
    schematic = collections.Counter(devices.core_groups(SCHEMATIC).values())
    extracted = devices.core_groups(EXTRACTED)
    assert collections.Counter(extracted.values()) == schematic
    assert extracted["x3"] == "tail" and extracted["x4"] == "sinks" and "x13" not in extracted


def test_continuation_and_comments():
    core = devices.subcircuits(SCHEMATIC)["ota_core"]
    assert core["xpcasp"] == ["outp", "pcascp", "foldp", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert core["xinp"] == ["foldn", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "xamp" not in core


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="no ota_core"):
        devices.core_groups(edited(SCHEMATIC, ".subckt ota_core", ".subckt ota_main"))


def test_gate_on_an_unknown_net_fails():
    with pytest.raises(MeasureError, match="xsrcn"):
        devices.core_groups(edited(SCHEMATIC, "xsrcn foldn vbp", "xsrcn foldn vbx"))


@pytest.mark.parametrize("dropped", [["xtail"], ["xsrcp", "xsrcn"], ["xinp", "xinn"]])
def test_core_missing_a_group_fails(dropped):
    starts = tuple(f"{name} " for name in dropped)
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith(starts))
    with pytest.raises(MeasureError, match="no device of the groups"):
        devices.core_groups(text)


@pytest.mark.parametrize("name, group", [
    ("m.xstage.xota.xcore.xinp.msky130_fd_pr__nfet_01v8", "pair"),
    ("m.xstage.xota.xcore.x12.msky130_fd_pr__nfet_01v8", "sinks"),
    ("m.xstage.xota.xcore.x99.msky130_fd_pr__nfet_01v8", "dummies"),
    ("m.xstage.xota.xnboostp.x3.msky130_fd_pr__nfet_01v8", "boosters"),
    ("m.xstage.xota.xpboostn.x1.msky130_fd_pr__pfet_01v8", "boosters"),
    ("m.xstage.xmdac.xswitch1.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("m.xstage.xcmfb.x4.msky130_fd_pr__nfet_01v8", "switches"),
    ("m.xnext.xsamplepn.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("r.xstage.xbias.xr1.rsky130_fd_pr__res_high_po", "bias"),
    ("m.xstage.xdrivers.xinv1.msky130_fd_pr__nfet_01v8", "other"),
])
def test_device_group_from_its_name(name, group):
    assert devices.device_group(name, {"xinp": "pair", "x12": "sinks"}) == group


# DEVICE TABLE
def test_margins_of_every_device():
    margins = dict(devices.shown_margins(TABLE))
    assert len(margins) == 15
    assert margins["m.xota.xcore.xinp.msk"] == pytest.approx(0.40)
    assert margins["m.xota.xcore.xsrcp.ms"] == pytest.approx(0.20)
    assert margins["m.xota.xnboostp.xamp."] == pytest.approx(-0.20)


def test_least_margin_of_each_group():
    least = devices.least_core_margins(TABLE, devices.core_groups(SCHEMATIC))
    assert least == pytest.approx({"pair": 0.40, "tail": 0.15, "sources": 0.20, "pcascodes": 0.35,
                                   "ncascodes": 0.30, "sinks": 0.18})


def test_cut_name_covering_two_groups_fails():
    core = dict(devices.core_groups(SCHEMATIC), xsinkcmpx="tail")
    with pytest.raises(MeasureError, match="any of the groups"):
        devices.least_core_margins(TABLE, core)


@pytest.mark.parametrize("old, new", [
    ("        vds                   0.5                   0.5                   0.3",
     "        vds                   0.5                   0.5"),
    ("      vdsat                  0.15                   0.1                   0.1",
     "      vdsat                  0.15                   0.1"),
])
def test_missing_column_fails(old, new):
    with pytest.raises(MeasureError, match="values for 3 devices"):
        devices.shown_margins(edited(TABLE, old, new))


@pytest.mark.parametrize("value", ["0.3o", "--", "0.3,"])
def test_garbled_value_fails(value):
    text = edited(TABLE, "0.5                   0.3", f"0.5                   {value}")
    with pytest.raises(MeasureError, match="unreadable"):
        devices.shown_margins(text)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_value_that_is_not_finite_fails(value):
    text = edited(TABLE, "0.5                   0.3", f"0.5                   {value}")
    with pytest.raises(MeasureError):
        devices.shown_margins(text)


def test_block_without_vds_fails():
    text = edited(TABLE, "        vds                  -0.4                  -0.4                  -0.5\n", "")
    with pytest.raises(MeasureError):
        devices.shown_margins(text)


def test_values_without_device_line_fails():
    text = edited(TABLE, "     device m.xota.xcore.xsrcp.ms", "     devcie m.xota.xcore.xsrcp.ms")
    with pytest.raises(MeasureError):
        devices.shown_margins(text)


def test_table_cut_inside_a_block_fails():
    text = TABLE[:TABLE.rindex("      vdsat")]
    with pytest.raises(MeasureError):
        devices.shown_margins(text)


def test_empty_table_fails():
    with pytest.raises(MeasureError, match="no vds and vdsat"):
        devices.shown_margins(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n")


def test_table_without_a_group_fails():
    text = edited(TABLE, "m.xota.xcore.xtail.ms", "m.xota.xnboostn.xamp.")
    with pytest.raises(MeasureError, match="no margin for the groups tail"):
        devices.least_core_margins(text, devices.core_groups(SCHEMATIC))
