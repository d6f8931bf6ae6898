import pytest

from designs.preamp import nodeset


def test_committed_nodeset_is_the_generated_one():
    assert nodeset.OUTPUT.read_text() == nodeset.generate()


def test_supplies_and_resistor_insides_are_left_out():
    text = nodeset.lines({"vdd": 1.2, "tin": 0.0, "in": 0.4789, "xdut.xstage1.xrfeedback0.x0.t1": 0.47,
                          "xdut.stage1": 0.481})
    assert [line for line in text.splitlines() if not line.startswith("*")] == [".nodeset v(in)=0.48 v(xdut.stage1)=0.48"]


@pytest.mark.parametrize("value", [-0.101, 1.301])
def test_a_net_outside_the_rails_fails(value):
    with pytest.raises(nodeset.NodesetError):
        nodeset.lines({"in": 0.48, "xdut.stage2": value})


def test_a_point_with_no_net_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.lines({"vdd": 1.2})
