from pathlib import Path

import pytest

from leamatch.measure.array_caps import (CAPACITORS, NetlistError, hand_figures, main,
                                         ngspice_figures, ratio_figures, read_netlist)

ROOT = Path(__file__).resolve().parents[1]
PAIR = ROOT / "tests" / "cases" / "array_caps_pair.spice"
EXTRACTED = ROOT / "build" / "extracted"


def extracted(cell):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run make extracted first"
    return netlist


# fixture by hand, in fF

def test_pair_by_hand():
    netlist = read_netlist(PAIR)
    assert netlist.cell == "pair_array"
    assert len(netlist.units[("vss", "vss")]) == 1

    figures = hand_figures(netlist, ["cs_ap", "ch_ap"])
    sampling = 1.5 * 10 * 10 + 0.04 * 2 * (10 + 10) + 2.0
    holding = 2 * (1.5 * 10 * 20 + 0.04 * 2 * (10 + 20))
    assert figures["c_cs_ap_ff"] == pytest.approx(sampling)
    assert figures["c_ch_ap_ff"] == pytest.approx(holding)
    assert figures["f_ap"] == pytest.approx(153.6 / 604.8)
    assert figures["top_parasitic_cs_ap_ff"] == pytest.approx(1.5 + 0.7 + 0.5)
    assert figures["top_vss_cs_ap_ff"] == pytest.approx(1.5 + 0.5)
    assert figures["top_other_cs_ap_ff"] == pytest.approx(0.7)

    # unit X4 from the top plate to vss
    unit = 1.5 * 2 * 2 + 0.04 * 2 * (2 + 2)
    assert figures["top_parasitic_ch_ap_ff"] == pytest.approx(0.7 + unit + 0.4 + 0.25 + 0.1)
    assert figures["top_vss_ch_ap_ff"] == pytest.approx(unit + 0.4 + 0.25)
    assert figures["top_other_ch_ap_ff"] == pytest.approx(0.7 + 0.1)
    assert "ab_ratio_error_pct" not in figures


@pytest.mark.parametrize("net, to_vss, to_other", [
    ("vss", 1.5 + 0.5, 0.7),
    ("0", 1.5 + 0.5, 0.7),
    ("ch_ap_bot", 0.5, 0.7 + 1.5),
])
def test_split_follows_net(tmp_path, net, to_vss, to_other):
    moved = tmp_path / "moved.spice"
    moved.write_text(PAIR.read_text().replace("Cw1 cs_ap_top vss 1.5f", f"Cw1 cs_ap_top {net} 1.5f", 1))
    figures = hand_figures(read_netlist(moved), ["cs_ap"])
    assert figures["top_vss_cs_ap_ff"] == pytest.approx(to_vss)
    assert figures["top_other_cs_ap_ff"] == pytest.approx(to_other)


# worst half

def halves(error_p, error_n):
    capacitance = {}
    for half, error in (("p", error_p), ("n", error_n)):
        capacitance |= {f"cs_a{half}": 0.5e-12 * (1 + error / 100), f"ch_a{half}": 2e-12,
                        f"cs_b{half}": 0.5e-12, f"ch_b{half}": 2e-12}
    return capacitance


@pytest.mark.parametrize("error_p, error_n, worst", [(0.3, -0.1, 0.3), (0.1, -0.3, -0.3)])
def test_worst_half(error_p, error_n, worst):
    figures = ratio_figures(halves(error_p, error_n))
    assert figures["f_bn"] == pytest.approx(0.25)
    assert figures["ab_ratio_error_p_pct"] == pytest.approx(error_p)
    assert figures["ab_ratio_error_n_pct"] == pytest.approx(error_n)
    assert figures["ab_ratio_error_pct"] == pytest.approx(abs(worst))
    assert figures["ab_ratio_error_signed_pct"] == pytest.approx(worst)


# broken inputs

@pytest.mark.parametrize("old, new, message", [
    ("Cw0 cs_ap_bot cs_ap_top 2f", "Cw0 cs_ap_bot cs_ap_top 2..f", "unreadable value 2..f"),
    ("l=20u w=10u", "l=20u w=1O", "unreadable value 1O"),
    ("X0 cs_ap_top cs_ap_bot", "X0 cs_ap_top cs_ap_mid", "unknown net cs_ap_mid"),
    ("Rsubstrate untied_substrate 0 1m", "Lstray untied_substrate 0 1n", "cannot parse"),
    (".ends pair_array", "", "no .ends"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    broken = tmp_path / "broken.spice"
    broken.write_text(PAIR.read_text().replace(old, new, 1))
    with pytest.raises(NetlistError, match=message):
        read_netlist(broken)


@pytest.mark.parametrize("old, new, message", [
    ("Rsubstrate untied_substrate 0 1m", "", "untied_substrate is not tied to 0"),
    ("vss", "gnd", "no port vss"),
])
def test_missing_ground_fails(tmp_path, old, new, message):
    broken = tmp_path / "broken.spice"
    broken.write_text(PAIR.read_text().replace(old, new))
    with pytest.raises(NetlistError, match=message):
        hand_figures(read_netlist(broken), ["cs_ap"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_netlist(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* nothing extracted\n.end\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_netlist(tmp_path / "empty.spice")


def test_command_line(capsys):
    assert main([str(PAIR)]) != 0
    assert "no port cs_an_top" in capsys.readouterr().err
    assert main([str(extracted("cap_array_r4"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 4 * len(CAPACITORS) + 8
    assert float(printed["f_bn"]) == pytest.approx(0.25, rel=1e-3)


# extracted arrays, hand sum against ngspice

@pytest.mark.parametrize("cell, ratio", [("cap_array_r4", 0.25), ("cap_array_r5", 0.2)])
def test_extracted_array(cell, ratio, run_dir):
    netlist = extracted(cell)
    hand = hand_figures(read_netlist(netlist), CAPACITORS)
    simulated = ngspice_figures(netlist, CAPACITORS, run_dir)
    assert hand.keys() == simulated.keys()
    for name in CAPACITORS:
        assert simulated[f"c_{name}_ff"] == pytest.approx(hand[f"c_{name}_ff"], rel=1e-3)
        for part in ("parasitic", "vss", "other"):
            assert simulated[f"top_{part}_{name}_ff"] == pytest.approx(
                hand[f"top_{part}_{name}_ff"], rel=1e-3)
    for figure in ("f_ap", "f_an", "f_bp", "f_bn"):
        assert hand[figure] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("ohms, tied", [("1", True), ("1.001", False)])
def test_substrate_tie_limit(tmp_path, ohms, tied):
    netlist = tmp_path / "tie.spice"
    netlist.write_text(PAIR.read_text().replace("Rsubstrate untied_substrate 0 1m",
                                                f"Rsubstrate untied_substrate 0 {ohms}"))
    if tied:
        assert "top_vss_cs_ap_ff" in hand_figures(read_netlist(netlist), ["cs_ap"])
    else:
        with pytest.raises(NetlistError, match="not tied"):
            hand_figures(read_netlist(netlist), ["cs_ap"])
