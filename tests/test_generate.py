from types import SimpleNamespace

import pytest

from isofeed.layout import generate


def drawing_with(ports):
    return lambda name, widths: SimpleNamespace(ports=list(ports), width=6.24, sites=13)


def test_layout_ports_must_be_the_described_ones(tmp_path):
    ports = ["A", "B", "CI", "CON", "CLK", "NCLK", "VREF", "VDD", "VSS"]
    with pytest.raises(ValueError, match="labels the ports A B CI CON CLK VREF VDD VSS, and the description gives"):
        generate.build("ftl_hs_carry", drawing_with(ports[:5] + ports[6:]), out=tmp_path)
    with pytest.raises(ValueError, match="labels the ports A B CI CON CLK NCLK VREF VDD VSS SPARE"):
        generate.build("ftl_hs_carry", drawing_with(ports + ["SPARE"]), out=tmp_path)
