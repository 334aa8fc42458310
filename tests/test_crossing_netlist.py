"""Crossing bench netlist reader and deck"""

from pathlib import Path

import pytest

from benches.crossing import deck, netlist
from benches.crossing.netlist import Instance, NetlistError

CASES = Path(__file__).resolve().parent / "cases"


def flat(case, top_nodes=("in", "inb", "vcc_rail", "0")):
    subckts, _, globals_ = netlist.read_files([CASES / case])
    return netlist.flatten(subckts, [Instance("xtop", list(top_nodes), "block", "test")], globals_)


# Hierarchy

def test_every_device_of_a_known_hierarchy():
    print("flattening a block of two pairs and one switch")
    devices = flat("crossing_hierarchy.sp")
    assert sorted(device.path for device in devices) == [
        "xtop.xmn", "xtop.xone.xml", "xtop.xone.xqn", "xtop.xone.xqp",
        "xtop.xtwo.xml", "xtop.xtwo.xqn", "xtop.xtwo.xqp"]
    assert len(netlist.npn_devices(devices)) == 4
    assert len(netlist.mos_devices(devices)) == 3
    assert {device.block for device in devices} == {"xtop"}


def test_full_node_names_follow_ports_and_inner_nets():
    print("checking the ngspice names of every pin")
    devices = {device.path: device for device in flat("crossing_hierarchy.sp")}
    assert devices["xtop.xone.xqp"].pins == {"c": "xtop.ca", "b": "in", "e": "xtop.e1", "bn": "0"}
    assert devices["xtop.xtwo.xqn"].pins == {"c": "xtop.cd", "b": "in", "e": "xtop.e2", "bn": "0"}
    assert devices["xtop.xone.xml"].pins == {"d": "xtop.ca", "g": "xtop.xone.gate", "s": "vcc_rail",
                                             "b": "vcc_rail"}
    assert devices["xtop.xmn"].pins == {"d": "xtop.e1", "g": "in", "s": "0", "b": "0"}


def test_subckt_parameters_and_spaced_values_are_not_nodes():
    print("reading instances with parameters, braces and spaces around =")
    subckts, _, _ = netlist.read_files([CASES / "crossing_hierarchy.sp"])
    assert subckts["pair"].ports == ["in_p", "in_n", "col_p", "col_n", "emit", "vcc", "vss"]
    inner = {instance.name: instance for instance in subckts["block"].instances}
    assert inner["xone"].model == "pair"
    assert inner["xmn"].nodes == ["e1", "a", "0", "vss"]


# Failures

def test_garbled_netlist_fails():
    print("reading a subcircuit with an open brace and no .ends")
    with pytest.raises(NetlistError):
        netlist.read_files([CASES / "crossing_garbled.sp"])


@pytest.mark.parametrize("text", [
    "+ a b c\n",
    ".subckt one a\nxq a b VSS npn13G2\n.ends two\n",
    ".subckt one a\n.subckt two b\n.ends\n.ends\n",
    ".ends one\n",
    ".subckt one a\nxq a\n.ends one\n",
    ".subckt one a\nq1 a b 0 npnmodel\n.ends one\n",
])
def test_malformed_lines_fail(text):
    print(f"reading {text.splitlines()[0]!r}")
    with pytest.raises(NetlistError):
        netlist.parse([("case", text)])


def test_unknown_device_model_fails():
    print("flattening a block with an npn13G2v")
    with pytest.raises(NetlistError, match="npn13g2v"):
        flat("crossing_unknown_model.sp")


def test_wrong_pin_count_fails():
    print("flattening an npn with three nodes")
    subckts, _, globals_ = netlist.parse([("case", ".subckt one a b\nxq a b 0 npn13G2\n.ends one\n")])
    with pytest.raises(NetlistError, match="pins"):
        netlist.flatten(subckts, [Instance("xtop", ["n1", "n2"], "one", "test")], globals_)


def test_wrong_port_count_fails():
    print("flattening a block given too few nodes")
    subckts, _, globals_ = netlist.read_files([CASES / "crossing_hierarchy.sp"])
    with pytest.raises(NetlistError, match="ports"):
        netlist.flatten(subckts, [Instance("xtop", ["in", "inb", "0"], "block", "test")], globals_)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.read_files([tmp_path / "absent.sp"])


# Deck

DCO_PORTS = (["ckv_p", "ckv_n"] + [f"band{index}" for index in range(31)] + [f"trim{index}" for index in range(3)]
             + [f"msb{index}" for index in range(63)] + [f"lsb{index}" for index in range(4)]
             + ["vbn", "vcc", "vdd", "vss"])


def test_code_levels_at_the_search_ends():
    print("setting codes 0 and 59")
    low = deck.code_levels(DCO_PORTS, (0, 0, 0))
    assert set(low.values()) == {0}
    high = deck.code_levels(DCO_PORTS, (7, 31, 1023))
    assert set(high.values()) == {1}
    assert len(high) == 31 + 3 + 63 + 4
    assert deck.code_index((7, 31, 1023)) == 59
    assert deck.code_index((0, 0, 0)) == 0


def test_code_levels_of_a_middle_code():
    print("setting trim 5, band 3, fine 37")
    levels = deck.code_levels(DCO_PORTS, (5, 3, 37))
    assert [levels[f"trim{index}"] for index in range(3)] == [1, 0, 1]
    assert [levels[f"band{index}"] for index in range(5)] == [1, 1, 1, 0, 0]
    assert [levels[f"msb{index}"] for index in range(4)] == [1, 1, 0, 0]
    assert [levels[f"lsb{index}"] for index in range(4)] == [1, 0, 1, 0]


def test_code_beyond_the_ports_fails():
    with pytest.raises(NetlistError):
        deck.code_levels(DCO_PORTS, (8, 0, 0))
    with pytest.raises(NetlistError):
        deck.code_levels([port for port in DCO_PORTS if port != "msb7"], (0, 0, 0))


def test_segments_follow_each_other_and_hold_their_reads():
    print("sizing the segments of the low deck")
    segments = deck.schedule(deck.DECKS["crossing_low"])
    assert segments[0].start == 0
    for before, after in zip(segments, segments[1:]):
        assert after.start == before.stop
    for segment in segments:
        read = segment.stop - segment.start - segment.settle
        assert read * deck.SLOW_SHARE * segment.guess >= deck.PERIODS + 1 - 1e-3
    assert segments[0].point == deck.LOW_POINT
    step = deck.time_step(segments)
    assert 1 / (step * segments[0].guess) >= deck.STEPS_PER_PERIOD


def test_every_deck_holds_one_band_end():
    print("checking that the four points and both band ends are covered")
    points = [point for points in deck.DECKS.values() for point in points]
    assert sorted(points) == [(0, 0, 0), (0, 31, 1023), (7, 0, 0), (7, 31, 1023)]
    for points in deck.DECKS.values():
        assert points[0] in deck.BAND_ENDS
        assert not any(point in deck.BAND_ENDS for point in points[1:])
    with pytest.raises(NetlistError):
        deck.time_step(deck.schedule([deck.LOW_POINT, deck.HIGH_POINT]))
    with pytest.raises(NetlistError):
        deck.time_step(deck.schedule([(7, 0, 0), deck.LOW_POINT]))


def test_undriven_port_fails():
    subckts, _, _ = netlist.parse([("case", ".subckt odd a spare VCC VSS\nr1 a VSS 1k\n.ends odd\n")])
    with pytest.raises(NetlistError, match="spare"):
        deck.connect(subckts["odd"], "xodd", {"a": "a"})


def test_thick_oxide_switches_are_read_apart():
    print("reading a thin-oxide and a thick-oxide switch")
    devices = flat("crossing_thick_oxide.sp")
    assert [device.path for device in netlist.mos_devices(devices)] == ["xtop.xmthin"]
    assert [device.path for device in netlist.hv_mos_devices(devices)] == ["xtop.xmthick"]
    assert devices[1].pins == {"d": "xtop.mid", "g": "in", "s": "0", "b": "0"}
