import pytest

from moonlit.primitives.tgate import tgate

SIZES = dict(wn=2.5, wp=2.5, l=0.15, fingers_n=2, fingers_p=2)


@pytest.mark.parametrize("arguments, named", [
    (dict(inverter="yes"), "inverter"),
    (dict(wn=0.415), "wn"),
    (dict(l=0.145), "l"),
    (dict(fingers_p=0), "fingers_p"),
    (dict(inverter=True, inverter_wn=0.415), "inverter_wn"),
    (dict(kit="nokit"), "kit"),
])
def test_bad_arguments_are_refused(arguments, named):
    with pytest.raises(ValueError, match=named):
        tgate(**{**SIZES, **arguments})


def test_inverter_nets():
    with_inverter = tgate(**SIZES, inverter=True)
    nets = {device.name: device.nodes for device in with_inverter.devices.values()}
    assert nets["XMNI"] == ("en_b", "en", "VSS", "VSS")
    assert nets["XMPI"] == ("en_b", "en", "VDD", "VDD")
    assert sum(device.model.endswith("nfet_01v8") for device in with_inverter.devices.values()) == 3
