# Finishing: margins at the cell sides, shift and width
import types

import gdstk
import klayout.db as db
import pytest

from conftest import built
from icor import draw, finish


def diffusion(left, right):
    return {'diff': db.Region(db.Box(left, 500, right, 900))}


@pytest.mark.parametrize('left, right, width', [(134, 600, 960), (300, 826, 960)])
def test_outer_diffusion_0134_from_a_side_fails(target, left, right, width):
    print(f'diffusion from {left} to {right} nm in a cell {width} nm wide')
    with pytest.raises(finish.FinishError, match='half spacing'):
        finish.check_margins(diffusion(left, right), target, width, target.unit_cell_height)


@pytest.mark.parametrize('left, right, width', [(135, 600, 960), (300, 825, 960)])
def test_outer_diffusion_0135_from_a_side_passes(target, left, right, width):
    print(f'diffusion from {left} to {right} nm in a cell {width} nm wide')
    finish.check_margins(diffusion(left, right), target, width, target.unit_cell_height)


def test_empty_drawing_fails(target):
    with pytest.raises(finish.FinishError, match='no shapes'):
        finish.check_margins({'diff': db.Region()}, target, 960, target.unit_cell_height)


def test_lclayout_margin_is_shifted_onto_the_pin_tracks(target):
    # lclayout leaves 0.115 um from its outer diffusion to its side at 0.48 um pitch
    regions = diffusion(115, 1885)
    left, right = finish.side_extents(regions, target, target.unit_cell_height)
    shift, width = finish.placement(left, right, target)
    print(f'shift {shift} nm, width {width} nm')
    assert shift % target.pin_track[0] == target.pin_track[1]
    assert width % target.site['width'] == 0
    moved = {name: region.moved(shift, 0) for name, region in regions.items()}
    finish.check_margins(moved, target, width, target.unit_cell_height)


@pytest.mark.parametrize('pins, shift', [((1200, 240), 0), ((960, 0), 240), ((), 240)])
def test_pins_between_the_gates_need_no_shift(target, pins, shift):
    # a one-column cell in a one-site frame: gate at 0.48 um, outer diffusion 0.34 um either side
    regions = diffusion(140, 820)
    left, right = finish.side_extents(regions, target, target.unit_cell_height)
    found, width = finish.placement(left, right, target, pins)
    print(f'pins at {pins}: shift {found} nm, width {width} nm')
    assert found == shift
    assert width == (960 if shift == 0 else 1440)


@pytest.mark.parametrize('pins', [(240, 480), (480, 240)])
def test_pins_on_two_tracks_fail(target, pins):
    print(f'pins at {pins}')
    with pytest.raises(finish.FinishError, match='more than one pin track'):
        finish.placement(100, 900, target, pins)


def gate_contacts(spots):
    poly = db.Region()
    licon = db.Region()
    for x, y in spots:
        poly.insert(db.Box(x - 135, y - 165, x + 135, y + 165))
        licon.insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    return poly, licon


def test_close_npc_shapes_are_bridged(target):
    # a row of three contacts on neighbouring gates, a column of two a track apart,
    # and a contact that meets the row only near a corner
    poly, licon = gate_contacts([(480, 1200), (960, 1200), (1440, 1200), (2400, 1200), (2400, 1570), (1920, 1570)])
    npc = finish.npc_of(poly, licon, target)
    print(f'npc: {npc.count()} shapes')
    assert npc.count() == 1
    assert (licon & poly - npc).is_empty()


def test_bridge_takes_in_a_square_it_would_touch(target):
    # dvxor2_1: the bridge of the lower two meets the upper square along 0.13 um
    poly, licon = gate_contacts([(2160, 1850), (2400, 1110), (2880, 1480)])
    npc = finish.npc_of(poly, licon, target)
    print(f'npc: {npc.count()} shapes')
    assert npc.count() == 1


@pytest.mark.parametrize('gap, grown', [(269, True), (270, False)])
def test_bridge_grows_over_squares_nearer_than_npc2(target, gap, grown):
    bridge = db.Box(0, 0, 1000, 370)
    square = db.Box(1000 + gap, 0, 1370 + gap, 370)
    result = finish.grown_bridge(target, bridge, [square])
    print(f'a square {gap} nm beside the bridge: {result}')
    assert (result == bridge + square) == grown
    assert (result == bridge) != grown


def test_npc_of_a_partly_covered_licon_fails(target):
    poly, licon = gate_contacts([(480, 1200)])
    licon.insert(db.Box(1000, 1115, 1170, 1285))
    poly.insert(db.Box(1150, 1000, 1300, 1400))
    print('a licon with only 0.02 um of it on poly')
    with pytest.raises(finish.FinishError, match='width or spacing faults'):
        finish.npc_of(poly, licon, target)


@pytest.mark.parametrize('dx, dy, awkward', [
    (480, 0, False), (0, 370, False), (480, 740, False), (120, 185, False), (640, 100, False), (480, 100, False),
    (480, 185, True), (185, 480, True), (480, 370, True), (360, 185, True), (480, 101, True), (-480, -185, True),
])
def test_npc_squares_that_a_closing_cannot_join(target, dx, dy, awkward):
    # npc squares are 0.37 um; they keep 0.27 um apart or join with a 0.27 um neck
    print(f'gate contacts {dx}, {dy} nm apart')
    assert finish.npc_awkward(target, dx, dy) == awkward


def test_npc_over_a_diffusion_licon_fails(target):
    # the box over two contacts that meet near a corner covers a diffusion licon
    poly, licon = gate_contacts([(480, 1200), (960, 1570)])
    licon.insert(db.Box(395, 1500, 565, 1670))
    print('a diffusion licon beside the bridge of two gate contacts')
    with pytest.raises(finish.FinishError, match='comes within 90 nm of a diffusion licon'):
        finish.npc_of(poly, licon, target)


@pytest.mark.parametrize('tall', [True, False])
def test_pin_takes_the_longer_straight_run(tall):
    # an L of li1 through the pin, with the vertical or the horizontal leg the longer
    long, short = 1000, 400
    vertical = db.Box(-85, -85, 85, long if tall else short)
    horizontal = db.Box(-85, -85, short if tall else long, 85)
    pin = finish.pin_rectangle(db.Region(vertical) + db.Region(horizontal), 0, 0, 85)
    print(f'pin {pin}')
    assert pin == (vertical if tall else horizontal)


def test_pin_on_a_jog_takes_the_largest_rectangle_that_holds_the_cut():
    # s2d_1's YB: the li1 through the pin steps sideways within the pin's band
    upper = db.Box(-85, -85, 85, 600)
    lower = db.Box(-40, -700, 130, 85)
    pin = finish.pin_rectangle(db.Region(upper) + db.Region(lower), 0, 0, 85)
    print(f'pin {pin}')
    assert pin == upper


@pytest.mark.parametrize('short, fails', [(1, True), (0, False)])
def test_pin_run_must_hold_the_landing_cut(short, fails):
    run = db.Region(db.Box(-85 + short, -500, 85, 500))
    if fails:
        with pytest.raises(finish.FinishError, match='holds its landing cut'):
            finish.pin_rectangle(run, 0, 0, 85)
    else:
        assert finish.pin_rectangle(run, 0, 0, 85) == db.Box(-85, -500, 85, 500)


def test_pin_away_from_li1_fails(target, tmp_path):
    print('finishing dvnand2_1 with a port C that has no pin')
    with pytest.raises(finish.FinishError, match='no pin for C'):
        finish.finish(target, built('dvnand2_1/raw.gds'), str(tmp_path / 'out.gds'), 'icor_hs__dvnand2_1',
                      ['A', 'AB', 'B', 'BB', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y', 'YB'])


def test_missing_raw_drawing_fails(target, tmp_path):
    with pytest.raises(Exception):
        finish.finish(target, str(tmp_path / 'absent.gds'), str(tmp_path / 'out.gds'), 'icor_hs__tap_1',
                      ['VGND', 'VPWR'])


def tap_template(target, ptap, ntap):
    tech = types.ModuleType('tap_template')
    tech.__dict__.update(target.__dict__)
    tech.tap = dict(target.tap, ptap=ptap, ntap=ntap)
    return tech


# The tap keeps 0.38 um of logic implant at each rail and 0.125 um of its own around each tie.
@pytest.mark.parametrize('ptap, ntap, fails', [
    ((505, 1090), (2100, 2825), False),
    ((504, 1090), (2100, 2825), True),
    ((505, 1090), (2100, 2826), True),
])
def test_tap_ties_keep_the_rail_implant(target, tmp_path, ptap, ntap, fails):
    tech = tap_template(target, ptap, ntap)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw.tap(tech, 'icor_hs__tap_1'))
    library.write_gds(str(tmp_path / 'raw.gds'))
    print(f'p-tap {ptap} nm, n-tap {ntap} nm')
    if fails:
        with pytest.raises(finish.FinishError, match='closer than 505 nm to its rail'):
            finish.finish(tech, str(tmp_path / 'raw.gds'), str(tmp_path / 'tap.gds'), 'icor_hs__tap_1', ['VGND', 'VPWR'])
    else:
        finish.finish(tech, str(tmp_path / 'raw.gds'), str(tmp_path / 'tap.gds'), 'icor_hs__tap_1', ['VGND', 'VPWR'])


def test_pin_where_li1_widens_in_steps_takes_the_run_along_the_band():
    # inv_1 on the source template: Y's li1 widens in two steps around the landing
    li1 = db.Region(db.Polygon([db.Point(*point) for point in (
        (605, 390), (605, 775), (720, 775), (720, 1595), (890, 1595), (890, 935), (1005, 935), (1005, 765),
        (890, 765), (890, 605), (775, 605), (775, 390))]))
    pin = finish.pin_rectangle(li1, 920, 850, 85)
    print(f'pin {pin}')
    assert pin.contains(db.Point(835, 765)) and pin.contains(db.Point(1005, 935))


def contact_regions(gates, diffusions):
    """Poly and licon of gate contacts and diffusion licons at these lower left corners."""
    poly, licon = db.Region(), db.Region()
    for x, y in gates:
        poly.insert(db.Box(x - 50, y - 80, x + 220, y + 250))
        licon.insert(db.Box(x, y, x + 170, y + 170))
    for x, y in diffusions:
        licon.insert(db.Box(x, y, x + 170, y + 170))
    return poly, licon


@pytest.fixture
def hd_contacts():
    # the gate and diffusion licons of a source dvnand2_1 that the grown bridge failed on
    gates = [(260, 935), (835, 935), (2100, 935), (1410, 1275), (375, 1660), (1640, 2125)]
    diffusions = [(1065, 360), (1985, 360), (145, 380), (1525, 380), (145, 2170), (1065, 2170), (605, 2190)]
    return contact_regions(gates, diffusions)


def test_npc_takes_the_patched_bridges_where_the_grown_box_covers_a_licon(target, hd_contacts):
    poly, licon = hd_contacts
    print('npc of six gate contacts whose grown bridge reaches the p row licons')
    npc = finish.npc_of(poly, licon, target)
    assert (npc & (licon - poly)).is_empty()
    assert off_grid(npc) == []
    assert npc.width_check(target.npc['space']).count() == 0
    assert npc.space_check(target.npc['space']).count() == 0


def test_npc_still_fails_where_every_bridge_covers_a_licon(target, hd_contacts):
    poly, licon = hd_contacts
    licon.insert(db.Box(900, 1300, 1070, 1470))
    print('npc with a diffusion licon between the awkward pair of gate contacts')
    with pytest.raises(finish.FinishError, match='npc around the gate contacts comes within 90 nm of a diffusion licon'):
        finish.npc_of(poly, licon, target)


def test_npc_keeps_licon4_from_the_load_contacts(target):
    # the gate contacts of dvnand2_1 at two fingers of 0.72 um, whose grown box came 55 nm under the p row licons
    gates = [(635, 1210), (1595, 1210), (2555, 1210), (3515, 1210), (3995, 1210), (2075, 1395), (1115, 1950),
             (2915, 2135)]
    loads = [(875, 2460), (1355, 2480), (1835, 2460)]
    poly, licon = contact_regions(gates, loads)
    print('npc of eight gate contacts below three p row licons')
    npc = finish.npc_of(poly, licon, target)
    assert (npc & (licon - poly).sized(89)).is_empty()
    assert off_grid(npc) == []
    assert npc.width_check(target.npc['space']).count() == 0
    assert npc.space_check(target.npc['space']).count() == 0


def off_grid(region):
    """Vertices of a region that lie off the 5 nm grid."""
    return [(point.x, point.y) for polygon in region.each() for point in polygon.each_point_hull()
            if point.x % 5 or point.y % 5]


@pytest.mark.parametrize('box, snapped', [((1403, 1409, 1495, 1497), (1400, 1405, 1495, 1500)),
                                          ((-3, -7, 5, 10), (-5, -10, 5, 10))])
def test_npc_patches_are_snapped_out_to_the_grid(target, box, snapped):
    found = finish.on_grid(target, db.Box(*box))
    print(f'patch {box} drawn as {found}')
    assert (found.left, found.bottom, found.right, found.top) == snapped


@pytest.mark.parametrize('box', [(0, 0, 265, 300), (3, 2, 268, 302), (0, 0, 300, 262), (1, 3, 301, 265),
                                 (0, 0, 265, 262), (2, 1, 266, 264), (-7, 11, 233, 276)])
def test_npc_patches_grow_in_grid_steps_to_npc1(target, box):
    step = target.manufacturing_grid
    marker = db.Box(*box)
    patch = finish.npc_patch(target, marker)
    print(f'marker {box}, {marker.width()} x {marker.height()} nm, patched as {patch}')
    assert [value for value in (patch.left, patch.bottom, patch.right, patch.top) if value % step] == []
    assert patch.width() >= target.npc['space'] and patch.height() >= target.npc['space']
    assert marker.enlarged(step, step).inside(patch)


@pytest.mark.parametrize('first, second', [((1000, 1000), (1480, 1370)), ((1480, 1370), (1000, 1000))])
def test_npc_bridge_reaches_the_outer_sides_of_both_squares(target, first, second):
    # npc squares reach 185 nm from each gate contact's centre
    bridge = finish.npc_bridge(target, first, second)
    print(f'gate contacts at {first} and {second}: bridge {bridge}')
    assert (bridge.left, bridge.bottom, bridge.right, bridge.top) == (815, 815, 1665, 1555)
