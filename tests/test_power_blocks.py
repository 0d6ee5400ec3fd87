import pytest

from arnstage import power_blocks

STAGE = """.subckt arnstage vin vout vdd vss
* BLOCKS
xota vin vout vdd vss ota
xladder vin vss ladder
xdrivers vin
+ vout vdd vss drivers
.ends arnstage
"""


def test_each_block_gets_its_own_supply():
    ports, body = power_blocks.split_supplies(STAGE)
    assert ports == ["vin", "vout", "vdd", "vss"]
    assert "xota vin vout vdd_ota vss ota" in body
    assert "xdrivers vin vout vdd_drivers vss drivers" in body
    assert "xladder vin vss ladder" in body
    assert " vdd " not in body


def test_an_unknown_block_fails():
    with pytest.raises(power_blocks.PowerError):
        power_blocks.split_supplies(STAGE.replace("drivers\n.ends", "sampler\n.ends"))


def test_a_block_without_vdd_in_place_fails():
    with pytest.raises(power_blocks.PowerError):
        power_blocks.split_supplies(STAGE.replace("xota vin vout vdd vss ota", "xota vin vdd vout vss ota"))


def test_no_stage_fails():
    with pytest.raises(power_blocks.PowerError):
        power_blocks.split_supplies("* nothing here\n")
