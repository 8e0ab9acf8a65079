import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from isofeed.layout import template, tiler

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = {name: ROOT / "cells" / name / f"{name}.spice" for name in tiler.SLICES}
COMMON = "CLK NCLK VREF VDD VSS"


@pytest.fixture(scope="module")
def parts():
    return {name: tiler.drawing(name, tiler.sources(name)[0]) for name in tiler.SLICES}


def edited(parts, name, **access):
    """The drawings with some access boxes of one slice replaced."""
    part = parts[name]
    changed = SimpleNamespace(name=part.name, width=part.width, pins=part.pins, access={**part.access, **access})
    return {**parts, name: changed}


def instances(text, name):
    lines = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [line for line in lines if line.strip()]


# ports

def test_port_order_of_four_bits():
    assert " ".join(tiler.ports(4)) == f"A0 B0 AN1 BN1 A2 B2 AN3 BN3 CI S0 S1 S2 S3 CO {COMMON}"


def test_port_order_of_eight_bits():
    assert " ".join(tiler.ports(8)) == ("A0 B0 AN1 BN1 A2 B2 AN3 BN3 A4 B4 AN5 BN5 A6 B6 AN7 BN7 CI "
                                        f"S0 S1 S2 S3 S4 S5 S6 S7 CO {COMMON}")


def test_chain_of_no_bits_fails():
    with pytest.raises(tiler.TilerError, match="at least one bit"):
        tiler.ports(0)


# schematic

def test_schematic_of_three_bits():
    text = tiler.schematic(3, SCHEMATICS)
    assert text.splitlines()[0].startswith("* ftl_hs_rca3, written by isofeed.layout.tiler")
    assert f".subckt ftl_hs_rca3 A0 B0 AN1 BN1 A2 B2 CI S0 S1 S2 CO {COMMON}\n" in text
    assert instances(text, "ftl_hs_rca3") == [
        f"xcarry0 A0 B0 CI con0 {COMMON} ftl_hs_carry",
        f"xsum0 A0 B0 CI con0 S0 {COMMON} ftl_hs_sum_even",
        f"xcarry1 AN1 BN1 con0 con1 {COMMON} ftl_hs_carry",
        f"xsum1 AN1 BN1 con0 con1 S1 {COMMON} ftl_hs_sum_odd",
        f"xcarry2 A2 B2 con1 CO {COMMON} ftl_hs_carry",
        f"xsum2 A2 B2 con1 CO S2 {COMMON} ftl_hs_sum_even",
    ]
    for name in tiler.SLICES:
        assert text.count(f".subckt {name} ") == 1


def test_schematic_of_four_bits():
    text = tiler.schematic(4, SCHEMATICS)
    assert instances(text, "ftl_hs_rca4") == [
        f"xcarry0 A0 B0 CI con0 {COMMON} ftl_hs_carry",
        f"xsum0 A0 B0 CI con0 S0 {COMMON} ftl_hs_sum_even",
        f"xcarry1 AN1 BN1 con0 con1 {COMMON} ftl_hs_carry",
        f"xsum1 AN1 BN1 con0 con1 S1 {COMMON} ftl_hs_sum_odd",
        f"xcarry2 A2 B2 con1 con2 {COMMON} ftl_hs_carry",
        f"xsum2 A2 B2 con1 con2 S2 {COMMON} ftl_hs_sum_even",
        f"xcarry3 AN3 BN3 con2 CO {COMMON} ftl_hs_carry",
        f"xsum3 AN3 BN3 con2 CO S3 {COMMON} ftl_hs_sum_odd",
    ]


def test_schematic_of_one_bit_holds_no_odd_sum():
    text = tiler.schematic(1, SCHEMATICS)
    assert "ftl_hs_sum_odd" not in text
    assert instances(text, "ftl_hs_rca1")[0] == f"xcarry0 A0 B0 CI CO {COMMON} ftl_hs_carry"


def test_schematic_without_the_slice_fails(tmp_path):
    path = tmp_path / "carry.spice"
    path.write_text(SCHEMATICS["ftl_hs_carry"].read_text().replace(".subckt ftl_hs_carry", ".subckt other"))
    with pytest.raises(tiler.TilerError, match="no .subckt ftl_hs_carry"):
        tiler.schematic(2, {**SCHEMATICS, "ftl_hs_carry": path})


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "carry.spice"
    path.write_text(SCHEMATICS["ftl_hs_carry"].read_text().replace(".ends", ""))
    with pytest.raises(tiler.TilerError, match="has no .ends"):
        tiler.schematic(2, {**SCHEMATICS, "ftl_hs_carry": path})


def test_slice_port_the_chain_does_not_wire_fails(tmp_path):
    path = tmp_path / "carry.spice"
    path.write_text(SCHEMATICS["ftl_hs_carry"].read_text().replace(" VSS\n", " VSS SPARE\n", 1))
    with pytest.raises(tiler.TilerError, match="does not wire: SPARE"):
        tiler.schematic(2, {**SCHEMATICS, "ftl_hs_carry": path})


# placement and wiring

def test_every_carry_wire_has_one_length_and_shape(parts):
    chain = tiler.plan(8, parts, template.ROW_HEIGHT)
    nets = [tiler.carry_net(bit, 8) for bit in range(7)]
    assert nets == [f"con{bit}" for bit in range(7)]
    assert len({chain.length(net) for net in nets}) == 1
    shapes = set()
    for bit, net in enumerate(nets):
        moved = sorted((shape.layer, tiler.shifted(shape.box, -bit * chain.pitch)) for shape in chain.shapes if shape.net == net)
        shapes.add(tuple((layer, box if layer == "metal3" else (box[0], box[2])) for layer, box in moved))
    assert len(shapes) == 1


def test_carry_wires_alternate_between_two_tracks(parts):
    chain = tiler.plan(4, parts, template.ROW_HEIGHT)
    heights = {shape.net: (shape.box[1] + shape.box[3]) / 2 for shape in chain.shapes if shape.layer == "metal4"}
    assert heights["con0"] == heights["con2"] == chain.tracks["carry0"]
    assert heights["CI"] == heights["con1"] == heights["CO"] == chain.tracks["carry1"]
    assert chain.tracks["carry0"] != chain.tracks["carry1"]


@pytest.mark.parametrize("bits", [3, 4, 8])
def test_chain_width_is_bits_times_the_pitch(parts, bits):
    chain = tiler.plan(bits, parts, template.ROW_HEIGHT)
    pitch = parts["ftl_hs_carry"].width + parts["ftl_hs_sum_even"].width
    assert chain.pitch == pytest.approx(pitch)
    assert chain.width == pytest.approx(bits * pitch)
    ends = [round(x + parts[name].width, 3) for name, x in chain.places]
    assert [x for _, x in chain.places[1:]] == ends[:-1]
    assert ends[-1] == pytest.approx(chain.width)


def test_straps_run_the_whole_chain_and_are_labelled(parts):
    chain = tiler.plan(4, parts, template.ROW_HEIGHT)
    for net in ("CLK", "NCLK"):
        (strap,) = [shape.box for shape in chain.shapes if shape.net == net and shape.layer == "metal4"]
        assert (strap[0], strap[2]) == (0.0, chain.width)
    labelled = {label.text for label in chain.labels}
    assert labelled == set(tiler.ports(4)) - set(tiler.SUPPLIES)


def test_sum_outputs_are_labelled_on_the_slice_pin(parts):
    chain = tiler.plan(2, parts, template.ROW_HEIGHT)
    pin = parts["ftl_hs_sum_odd"].pins["S"]
    (label,) = [label for label in chain.labels if label.text == "S1"]
    assert label.layer == "metal1"
    assert label.box == pytest.approx((pin[0] + chain.places[3][1], pin[1], pin[2] + chain.places[3][1], pin[3]))


def test_access_box_too_small_fails(parts):
    changed = edited(parts, "ftl_hs_carry", CI=[(0.735, 3.16, 1.02, 3.36)])
    with pytest.raises(tiler.TilerError, match="access box of CI at .* too small for Via2"):
        tiler.plan(4, changed, template.ROW_HEIGHT)


def test_access_boxes_that_force_a_clash_fail(parts):
    box = (4.965, 2.725, 5.255, 2.925)
    changed = edited(parts, "ftl_hs_carry", CLK=[box], NCLK=[box])
    with pytest.raises(tiler.TilerError, match="hold no Via2 whose Metal3 riser keeps 0.21 um"):
        tiler.plan(4, changed, template.ROW_HEIGHT)


def test_sum_forms_without_a_common_site_fail(parts):
    changed = edited(parts, "ftl_hs_sum_odd", MAJN=[(5.86, 1.325, 6.15, 1.525)])
    changed = edited(changed, "ftl_hs_sum_even", MAJN=[(6.27, 1.325, 6.56, 1.525)])
    with pytest.raises(tiler.TilerError, match="no Via2 site in common for MAJN and MAJN"):
        tiler.plan(4, changed, template.ROW_HEIGHT)


def test_missing_access_box_fails(parts):
    changed = edited(parts, "ftl_hs_sum_even", MAJN=[])
    with pytest.raises(tiler.TilerError, match="ftl_hs_sum_even has no access box for MAJN"):
        tiler.plan(4, changed, template.ROW_HEIGHT)


def test_sum_forms_of_two_widths_fail(parts):
    odd = parts["ftl_hs_sum_odd"]
    changed = {**parts, "ftl_hs_sum_odd": SimpleNamespace(name=odd.name, width=7.68, pins=odd.pins, access=odd.access)}
    with pytest.raises(tiler.TilerError, match="both sum forms need one width"):
        tiler.plan(4, changed, template.ROW_HEIGHT)


# Via2 sites

def test_access_box_just_large_enough_holds_one_site():
    assert tiler.via_ranges((1.0, 2.0, 1.29, 2.2)) == [((1.145, 1.145), (2.1, 2.1))]
    assert tiler.via_ranges((1.0, 2.0, 1.2, 2.29)) == [((1.1, 1.1), (2.145, 2.145))]


def test_access_box_just_too_small_holds_none():
    assert tiler.via_ranges((1.0, 2.0, 1.285, 2.2)) == []
    assert tiler.via_ranges((1.0, 2.0, 1.29, 2.195)) == []


# tracks

def test_spread_keeps_preferred_heights_that_are_far_enough_apart():
    assert tiler.spread({"a": 1.0, "b": 2.0}, [0.41], 0.1, 3.68) == {"a": 1.0, "b": 2.0}


def test_spread_moves_close_tracks_apart_about_their_mean():
    assert tiler.spread({"a": 1.0, "b": 1.0}, [0.4], 0.1, 3.68) == {"a": 0.8, "b": 1.2}


def test_spread_keeps_the_given_order_when_preferences_cross():
    assert tiler.spread({"a": 2.0, "b": 1.0}, [0.4], 0.1, 3.68) == {"a": 1.3, "b": 1.7}


def test_spread_stays_within_its_bounds():
    assert tiler.spread({"a": 0.0, "b": 0.1}, [0.41], 0.1, 3.68) == {"a": 0.1, "b": 0.51}
    assert tiler.spread({"a": 3.6, "b": 3.7}, [0.41], 0.1, 3.68) == {"a": 3.27, "b": 3.68}


def test_spread_of_tracks_that_cannot_fit_fails():
    with pytest.raises(tiler.TilerError, match="do not fit"):
        tiler.spread({"a": 1.0, "b": 1.0, "c": 1.0}, [0.41, 0.41], 1.0, 1.815)


# own spacing check

def metal3(net, x0, x1):
    return tiler.Shape("metal3", net, (x0, 1.0, x1, 2.0))


def test_shapes_of_two_nets_at_the_space_pass():
    tiler.check([metal3("a", 1.0, 1.2), metal3("b", 1.41, 1.61)])


def test_shapes_of_two_nets_just_under_the_space_fail():
    with pytest.raises(tiler.TilerError, match="metal3: a at .* is 0.205 um from b"):
        tiler.check([metal3("a", 1.0, 1.2), metal3("b", 1.405, 1.605)])
    with pytest.raises(tiler.TilerError, match="metal3: a at .* is 0.205 um from b"):
        tiler.check([metal3("b", 1.405, 1.605), metal3("a", 1.0, 1.2)])


def test_shapes_of_two_nets_that_touch_fail():
    with pytest.raises(tiler.TilerError, match="a at .* touches b"):
        tiler.check([metal3("a", 1.0, 1.2), metal3("b", 1.2, 1.4)])


def test_shapes_of_one_net_may_touch_but_not_come_close():
    tiler.check([metal3("a", 1.0, 1.2), metal3("a", 1.1, 1.4)])
    with pytest.raises(tiler.TilerError, match="a at .* is 0.100 um from a"):
        tiler.check([metal3("a", 1.0, 1.2), metal3("a", 1.3, 1.5)])


def test_via_cuts_just_under_their_space_fail():
    cuts = [tiler.Shape("via2", "a", tiler.square(1.0, 1.0)), tiler.Shape("via2", "b", tiler.square(1.405, 1.0))]
    with pytest.raises(tiler.TilerError, match="via2: .* the space is 0.22 um"):
        tiler.check(cuts)
    tiler.check([cuts[0], tiler.Shape("via2", "b", tiler.square(1.41, 1.0))])


def test_corners_closer_than_the_space_fail():
    with pytest.raises(tiler.TilerError, match="0.141 um"):
        tiler.check([tiler.Shape("metal4", "a", (0, 0, 1, 1)), tiler.Shape("metal4", "b", (1.1, 1.1, 2, 2))])


# command

def sizes_folder(tmp_path, without=()):
    """A sizes folder with the committed sizes and schematics and the built GDS, but for the files named."""
    for name in tiler.SLICES:
        folder = tmp_path / "sizes" / name
        folder.mkdir(parents=True)
        for source, target in zip(tiler.sources(name), tiler.sources(name, tmp_path / "sizes")):
            if target.name not in without:
                target.write_bytes(source.read_bytes())
    return tmp_path / "sizes"


def test_sizes_folder_tiles_as_the_committed_sizes(parts, tmp_path, capsys):
    folder = sizes_folder(tmp_path)
    pitch = parts["ftl_hs_carry"].width + parts["ftl_hs_sum_even"].width
    assert tiler.main(["--bits", "2", "--out", str(tmp_path / "out"), "--sizes-dir", str(folder)]) == 0
    assert f"ftl_hs_rca2: 2 bits at a {pitch:.2f} um pitch, {2 * pitch:.2f} um by 3.78 um" in capsys.readouterr().out
    assert (tmp_path / "out" / "ftl_hs_rca2.spice").read_text() == tiler.schematic(2, SCHEMATICS)
    assert (tmp_path / "out" / "ftl_hs_rca2.gds").stat().st_size > 0


def test_missing_slice_gds_fails(tmp_path, capsys):
    folder = sizes_folder(tmp_path, without=("ftl_hs_sum_odd.gds",))
    assert tiler.main(["--bits", "4", "--out", str(tmp_path / "out"), "--sizes-dir", str(folder)]) == 1
    assert "ftl_hs_sum_odd.gds: no GDS of ftl_hs_sum_odd" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_gds_of_another_width_fails(parts, tmp_path, capsys):
    folder = sizes_folder(tmp_path)
    width = parts["ftl_hs_carry"].width
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ftl_hs_carry")
    cell.shapes(layout.layer(*tiler.OUTLINE)).insert(db.Box(0, 0, round((width + 0.48) * 1000), 3780))
    layout.write(str(folder / "ftl_hs_carry" / "ftl_hs_carry.gds"))
    assert tiler.main(["--bits", "2", "--out", str(tmp_path / "out"), "--sizes-dir", str(folder)]) == 1
    assert f"ftl_hs_carry is {width + 0.48:.3f} um wide and its generator draws {width} um" in capsys.readouterr().err


def test_gds_without_the_slice_fails(tmp_path, capsys):
    folder = sizes_folder(tmp_path)
    (folder / "ftl_hs_carry" / "ftl_hs_carry.gds").write_bytes((folder / "ftl_hs_sum_even" / "ftl_hs_sum_even.gds").read_bytes())
    assert tiler.main(["--bits", "2", "--out", str(tmp_path / "out"), "--sizes-dir", str(folder)]) == 1
    assert "no cell ftl_hs_carry" in capsys.readouterr().err


def test_missing_sizes_file_fails(tmp_path, capsys):
    folder = sizes_folder(tmp_path, without=("sizes.toml",))
    assert tiler.main(["--bits", "2", "--out", str(tmp_path / "out"), "--sizes-dir", str(folder)]) == 1
    assert "no sizes file" in capsys.readouterr().err


# tiled chain

@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    return folder, tiler.tile(4, folder)


def test_top_cell_places_every_slice_and_labels_every_port(tiled):
    folder, chain = tiled
    layout = db.Layout()
    layout.read(str(folder / "ftl_hs_rca4.gds"))
    top = layout.cell("ftl_hs_rca4")
    assert sorted(layout.cell(instance.cell_index).name for instance in top.each_inst()) == sorted(
        ["ftl_hs_carry"] * 4 + ["ftl_hs_sum_even"] * 2 + ["ftl_hs_sum_odd"] * 2)
    texts = [(shape.text_string, layout.get_info(index).layer) for index in layout.layer_indexes()
             if layout.get_info(index).datatype == tiler.TEXT for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted({text for text, _ in texts}) == sorted(tiler.ports(4))
    assert [layer for text, layer in texts if text == "VREF"] == [10, 10]
    assert {layer for text, layer in texts if re.fullmatch(r"S\d", text)} == {8}


def test_extracted_chain_holds_capacitors_and_carry_nets(tiled):
    folder, _ = tiled
    config = folder / "chain.toml"
    config.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["ftl_hs_rca4"]\n'
                      'layout = "{cell}.gds"\nschematic = "{cell}.spice"\n\n'
                      f'[[cell]]\nname = "ftl_hs_rca4"\nrow = false\nports = "{" ".join(tiler.ports(4))}"\n')
    done = subprocess.run(["signoff", "extract", config.name, "ftl_hs_rca4"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (folder / "build" / "extracted" / "ftl_hs_rca4.spice").read_text()
    assert f".subckt ftl_hs_rca4 {' '.join(tiler.ports(4))}\n" in text
    assert sum(line.startswith("C") for line in text.splitlines()) > 100
    words = set(text.split())
    assert {"con0", "con1", "con2", "xcarry1_f", "xsum2_sn"} <= words
