import math

import pytest

from analysis import noise_shares


def summary(entries, total=None):
    lines = [f"inoise_total_{name} = {value:.6e}" for name, value in entries]
    if total is None:
        total = math.sqrt(sum(value * value for _, value in entries))
    lines.append(f"inoise_total = {total:.6e}")
    return "\n".join(lines)


def test_groups_add_in_quadrature():
    entries = [
        ("n.xpixel_a.xmcs.nsg13_hv_nmos", 30e-6),
        ("n.xpixel_a.xmcs.nsg13_hv_nmos_flicker", 29e-6),
        ("n.xcolumn.xcg.xmcg0.nsg13_hv_nmos", 3e-6),
        ("n.xcolumn.xcg.xmcg1.nsg13_hv_nmos", 4e-6),
        ("n.xcolumn.xbias.xmn1.nsg13_hv_nmos", 40e-6),
    ]
    text = "\n".join(f"inoise_total_{name} = {value:.6e}" for name, value in entries)
    text += f"\ninoise_total = {math.sqrt(30e-6 ** 2 + 3e-6 ** 2 + 4e-6 ** 2 + 40e-6 ** 2):.6e}\n"
    total, groups = noise_shares.shares(text)
    assert groups["mcs"] == pytest.approx(30e-6, rel=1e-4)
    assert groups["mcg"] == pytest.approx(5e-6, rel=1e-4)
    assert groups["bias"] == pytest.approx(40e-6, rel=1e-4)
    assert total == pytest.approx(math.sqrt(2525) * 1e-6, rel=1e-4)


def test_order_of_lines_does_not_matter():
    entries = [("n.xcolumn.xbias.xrb.nr1", 20e-6), ("n.xpixel_a.xmcs.nsg13_hv_nmos", 10e-6)]
    first = noise_shares.shares(summary(entries))[1]
    second = noise_shares.shares(summary(list(reversed(entries))))[1]
    assert first == second
    assert first["bias"] > first["mcs"]


def test_missing_total_fails():
    with pytest.raises(ValueError):
        noise_shares.shares("inoise_total_n.xpixel_a.xmcs.nsg13_hv_nmos = 1e-5\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        noise_shares.shares(summary([("n.xpixel_a.xmcs.nsg13_hv_nmos", 1e-5)]).replace("1.000000e-05", "nan"))


def test_total_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        noise_shares.shares(summary([("n.xpixel_a.xmcs.nsg13_hv_nmos", 1e-5)], total=2e-5))


def test_empty_summary_fails():
    with pytest.raises(ValueError):
        noise_shares.shares("")


CELLS = """.subckt cg_amp out_cg line_s vbt vbp bal balb gain_hi gain_hib vdda vss
X0 a b c vss sg13_hv_nmos w=1u l=1u ng=1
X1 d e f vss sg13_hv_nmos w=6u l=1u ng=1
X2 g vbt vss vss sg13_hv_nmos w=6.25u l=3.2u ng=1
X3 h vbp vdda vdda sg13_hv_pmos w=11.5u l=4u ng=1
X4 i j vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
X5 k l vss rhigh w=1u l=30u
.ends
.subckt pixel fd rd rs tx rst line_d line_s vss
X0 line_d fd line_s vss sg13_hv_nmos w=1u l=1u ng=1
.ends
"""


def test_extracted_devices_are_grouped_by_size():
    groups = noise_shares.extracted_groups(CELLS)
    assert groups == {
        "xcolumn.xcg.x0": "mcg",
        "xcolumn.xcg.x1": "mcg",
        "xcolumn.xcg.x2": "tail",
        "xcolumn.xcg.x3": "tail",
        "xcolumn.xcg.x5": "tail",
    }


def test_extracted_names_reach_their_groups():
    entries = [("n.xcolumn.xcg.x0.nsg13_hv_nmos", 3e-6), ("n.xcolumn.xcg.x2.nsg13_hv_nmos", 4e-6),
               ("n.xcolumn.xcg.x4.nsg13_hv_nmos", 1e-6)]
    groups = noise_shares.shares(summary(entries), noise_shares.extracted_groups(CELLS))[1]
    assert groups["mcg"] == pytest.approx(3e-6, rel=1e-4)
    assert groups["tail"] == pytest.approx(4e-6, rel=1e-4)
    assert groups["other"] == pytest.approx(1e-6, rel=1e-4)


def test_group_without_devices_fails(tmp_path):
    text = tmp_path / "shares.txt"
    text.write_text(summary([("n.xpixel_a.x0.nsg13_hv_nmos", 3e-6)]))
    with pytest.raises(ValueError):
        noise_shares.main(str(text))
