import pytest

from ventankpll.merge import NetlistError, merge

HEAD = "* cell, extracted by Magic\n.subckt cell a b c vss\n"


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]


def test_parallel_fingers_become_one_instance_with_their_sums():
    text = HEAD + (
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.8 ps=5.6 w=2.5 l=0.15\n"
        "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.0 as=0.2 ps=1.0 w=2.5 l=0.15\n"
        "X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15\n"
        ".ends cell\n")
    merged = lines(merge(text))
    assert len(merged) == 2
    first = merged[0].split()
    assert first[1:5] == ["a", "b", "c", "vss"] and "m=2" in first and "w=2.5" in first
    # the second finger is drawn the other way round, so its source area is the drain's here
    assert "ad=0.3" in first and "as=0.7" in first and "pd=1.9" in first and "ps=4.3" in first
    assert "m=1" in merged[1] and "w=5" in merged[1]


def test_units_merge_and_couplings_add():
    text = HEAD + "".join(f"X{i} a c vss sky130_fd_pr__cap_var_lvt w=2.28 l=0.25\n" for i in range(25)) + (
        "X30 b a sky130_fd_pr__cap_mim_m3_1 l=3.71 w=3.71\n"
        "X31 b a sky130_fd_pr__cap_mim_m3_1 l=3.71 w=3.71\n"
        "X32 a b vss sky130_fd_pr__res_high_po_0p35 l=18\n"
        "Cw0 a vss 1.5e-15\nCw1 vss a 2.5e-15\nCw2 a b 1e-16\n.ends cell\n")
    merged = lines(merge(text))
    assert "XU0 a c vss sky130_fd_pr__cap_var_lvt w=2.28 l=0.25 m=25" in merged
    assert "XU1 b a sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=2" in merged
    assert "XR0 a b vss sky130_fd_pr__res_high_po_0p35 l=18" in merged
    assert "Cw0 a vss 4e-15" in merged and "Cw1 a b 1e-16" in merged
    assert len(merged) == 5


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError, match="one subcircuit"):
        merge("X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(NetlistError, match="four nets"):
        merge(HEAD + "X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match="not a number"):
        merge(HEAD + "Cw0 a b lots\n.ends\n")
    with pytest.raises(NetlistError, match="unexpected element"):
        merge(HEAD + "R0 a b 1k\n.ends\n")
    with pytest.raises(NetlistError, match="no kit model"):
        merge(HEAD + "X0 a b mycell\n.ends\n")
