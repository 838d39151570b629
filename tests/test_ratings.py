import math

import pytest

from tb import ratings

LISTING = """\
     1 : ratings probe
  1102 : q.xcnt.xgatq.qnpn13g2 xcnt.al_p vbn xcnt.gate xcnt.xgatq.s1 xcnt.xgatq.t xcnt.xgatq:npn13g2_nx_vbic dtemp=0 m=1
  1103 : .model xcnt.xgatq:npn13g2_nx_vbic npn level=9 vbe_max=1.6 vbc_max=5.1 vce_max=1.6
  1104 : q.xmux.xf0tq.qnpn13g2 xmux.pl0 vbn 0 xmux.xf0tq.s1 xmux.xf0tq.t xmux.xf0tq:npn13g2_nx_vbic dtemp=0 m=1
  1407 : n.xcnt.xgatr.nr1 xcnt.gate 0 0 xcnt.xgatr.dt xcnt.xgatr:res_rppd l=8e-06 w=1e-06
   279 : n.xring.xmtf.nsg13_lv_nmos xring.tfd vctrl xring.vtune 0 xring.xmtf:sg13g2_lv_nmos_psp w=8e-06 l=5e-07
   280 : n.xbias.xm1.nsg13_hv_pmos xbias.pg xbias.pg vdd vdd xbias.xm1:sg13g2_hv_pmos_psp w=1e-05 l=2e-06
"""

VECTORS = {
    "v(xcnt.al_p)": 1.70, "v(vbn)": 1.00, "v(xcnt.gate)": 0.20, "v(xmux.pl0)": 1.90,
    "v(xring.tfd)": 2.10, "v(vctrl)": 0.70, "v(xring.vtune)": 0.30,
    "v(xbias.pg)": 1.40, "v(vdd)": 2.50,
    "i(@q.xcnt.xgatq.qnpn13g2[ic])": 110e-6, "i(@q.xmux.xf0tq.qnpn13g2[ic])": 0.2e-6,
}


def raw(rows, names=("time", "v(vbn)")):
    head = ["Title: probe", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    head.append("Values:")
    for index, row in enumerate(rows):
        head.append(f" {index}\t{row[0]:.15e}")
        head += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(head) + "\n"


def test_listing_gives_hbts_and_mos_flavours_but_no_resistors():
    found = ratings.devices(LISTING)
    assert [(kind, name) for kind, name, _, _ in found] == [
        ("hbt", "xcnt.xgatq"), ("hbt", "xmux.xf0tq"), ("lv", "xring.xmtf"), ("hv", "xbias.xm1")]
    assert found[0][2] == {"c": "xcnt.al_p", "b": "vbn", "e": "xcnt.gate"}
    assert found[0][3] == "q.xcnt.xgatq.qnpn13g2"
    assert found[2][2] == {"d": "xring.tfd", "g": "vctrl", "s": "xring.vtune"}


def test_a_listing_without_hbts_or_with_a_cut_hbt_line_fails():
    mos_only = "\n".join(line for line in LISTING.splitlines() if " q." not in line)
    with pytest.raises(ValueError):
        ratings.devices(mos_only)
    with pytest.raises(ValueError):
        ratings.devices("  1102 : q.xcnt.xgatq.qnpn13g2 xcnt.al_p vbn\n")


def test_raw_gives_the_last_point():
    vectors = ratings.read_raw(raw([(0.0, 0.5), (1e-9, 1.031)]))
    assert vectors["v(vbn)"] == pytest.approx(1.031)
    assert vectors["time"] == pytest.approx(1e-9)


def test_raw_points_keep_their_order():
    points = ratings.read_raw_points(raw([(0.7, 1.02), (1.2, 1.03), (1.7, 1.04)], names=("v(v-sweep)", "v(vbn)")))
    assert [point["v(v-sweep)"] for point in points] == pytest.approx([0.7, 1.2, 1.7])
    assert [point["v(vbn)"] for point in points] == pytest.approx([1.02, 1.03, 1.04])


def test_a_garbled_or_short_raw_fails():
    text = raw([(0.0, 0.5), (1e-9, 1.031)])
    with pytest.raises(ValueError):
        ratings.read_raw(text.replace("Values:", "Numbers:"))
    with pytest.raises(ValueError):
        ratings.read_raw(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        ratings.read_raw("")


def test_stresses_take_conducting_hbts_and_absolute_mos_voltages():
    figures = ratings.stresses(ratings.devices(LISTING), VECTORS)
    # xgatq conducts 110 uA at 1.5 V; xf0tq carries 0.2 uA, so its 1.9 V does not count
    assert figures["hbt_vce"] == [(pytest.approx(1.5), "xcnt.xgatq")]
    assert figures["lv_vgs"] == [(pytest.approx(0.4), "xring.xmtf")]
    assert figures["lv_vgd"] == [(pytest.approx(1.4), "xring.xmtf")]
    assert figures["lv_vds"] == [(pytest.approx(1.8), "xring.xmtf")]
    assert figures["hv_vgs"] == [(pytest.approx(1.1), "xbias.xm1")]
    assert figures["hv_vgd"] == [(pytest.approx(0.0), "xbias.xm1")]
    assert figures["hv_vds"] == [(pytest.approx(1.1), "xbias.xm1")]


def test_a_missing_node_or_collector_current_fails():
    found = ratings.devices(LISTING)
    without_node = {k: v for k, v in VECTORS.items() if k != "v(xcnt.gate)"}
    with pytest.raises(ValueError):
        ratings.stresses(found, without_node)
    without_current = {k: v for k, v in VECTORS.items() if "xgatq" not in k}
    with pytest.raises(ValueError):
        ratings.stresses(found, without_current)


def test_worst_picks_the_largest_in_either_order():
    low, high = (1.2, "xa"), (1.7, "xb")
    assert ratings.worst([low, high]) == high
    assert ratings.worst([high, low]) == high


def test_worst_of_nothing_or_of_nan_fails():
    with pytest.raises(ValueError):
        ratings.worst([])
    with pytest.raises(ValueError):
        ratings.worst([(1.2, "xa"), (math.nan, "xb")])
