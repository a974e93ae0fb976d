"""Search for the vctrl of a 10 ns period, on made-up ring frequencies."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ringbias  # noqa: E402


def test_first_step_follows_the_typical_kvco_both_ways():
    print("ringbias: first step from a slow and from a fast ring")
    slow = ringbias.next_vctrl([(0.300, 98e6)], 1.2)
    fast = ringbias.next_vctrl([(0.300, 103e6)], 1.2)
    assert slow == pytest.approx(0.300 + 2e6 / ringbias.KVCO)
    assert fast == pytest.approx(0.300 - 3e6 / ringbias.KVCO)


def test_first_step_is_limited():
    print("ringbias: a ring far off 100 MHz moves vctrl by at most the step limit")
    assert ringbias.next_vctrl([(0.300, 60e6)], 1.2) == pytest.approx(0.400)
    assert ringbias.next_vctrl([(0.050, 200e6)], 1.2) == pytest.approx(0.0)


def test_secant_lands_on_a_linear_ring():
    print("ringbias: secant on a ring of 250 MHz/V")
    def frequency(vctrl):
        return 100e6 + 250e6 * (vctrl - 0.367)
    tried = [(0.300, frequency(0.300)), (0.320, frequency(0.320))]
    assert ringbias.next_vctrl(tried, 1.08) == pytest.approx(0.367)
    tried.reverse()
    assert ringbias.next_vctrl(tried, 1.08) == pytest.approx(0.367)


def test_a_frequency_that_ignores_vctrl_fails():
    print("ringbias: a ring that does not follow vctrl")
    with pytest.raises(ringbias.SearchError):
        ringbias.next_vctrl([(0.300, 90e6), (0.310, 90e6)], 1.2)


def test_missing_subcircuit_fails(tmp_path):
    print("ringbias: a netlist without the bias cell")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vdda vss\n.ends\n")
    with pytest.raises(ringbias.SearchError, match="no .subckt bias"):
        ringbias.ports(netlist, "bias")


def test_ports_read_continuation_lines(tmp_path):
    print("ringbias: ports over a continuation line")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdda vss vctrl\n+ imin ils vbp vbn itrack w=1\nm1 a b c d e\n.ends\n")
    assert ringbias.ports(netlist, "bias") == ["vdda", "vss", "vctrl", "imin", "ils", "vbp", "vbn", "itrack"]
