import pytest

from sirocco.kick_compare import ratio, with_mim_ladder
from sirocco.waves import MeasurementError

QUANTIZER = """.subckt quantizer vdd vss
xnet vdd vss top bot t8 rp1 rp2
+ rn11 rn12 rn13 rn14 rn15 vinp vinn sp1 sp2
+ sn11 sn12 sn13 sn14 sn15 refnet
xcmp1 vdd vss clkd clkc vinp vinn rp1 rn1 q1 comparator
.ends
"""


def test_refnet_instance_is_swapped_once():
    swapped = with_mim_ladder(QUANTIZER)
    assert "+ sn11 sn12 sn13 sn14 sn15 refnet_mim\n" in swapped
    assert swapped.count("refnet") == 1
    assert "comparator" in swapped


def test_netlist_without_one_refnet_instance_fails():
    with pytest.raises(MeasurementError):
        with_mim_ladder(QUANTIZER.replace(" refnet\n", " other\n"))
    with pytest.raises(MeasurementError):
        with_mim_ladder(QUANTIZER + QUANTIZER)


def test_ratio_is_refnet_over_mim_in_both_orders():
    assert ratio(1.0, 4.0) == pytest.approx(0.25)
    assert ratio(4.0, 1.0) == pytest.approx(4.0)


def test_ratio_needs_a_positive_reference():
    with pytest.raises(MeasurementError):
        ratio(1.0, 0.0)
    with pytest.raises(MeasurementError):
        ratio(float("nan"), 1.0)


def test_instance_on_one_line_is_swapped():
    swapped = with_mim_ladder("xnet vdd vss top bot t8 sn15 refnet\n")
    assert swapped == "xnet vdd vss top bot t8 sn15 refnet_mim\n"
