# Finishing: margins at the cell sides, shift and width
import klayout.db as db
import pytest

from conftest import built
from icor import finish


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


def test_close_npc_shapes_are_bridged(target):
    # two poly contacts on neighbouring gates, 0.48 um apart, and one diagonal to them
    poly = db.Region()
    licon = db.Region()
    for x, y in ((480, 1200), (960, 1200), (1440, 1480)):
        poly.insert(db.Box(x - 135, y - 165, x + 135, y + 165))
        licon.insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    npc = finish.npc_of(poly, licon, target)
    print(f'npc: {npc.count()} shapes')
    assert npc.space_check(target.npc['space']).is_empty()
    assert npc.width_check(target.npc['space']).is_empty()
    assert (licon & poly - npc).is_empty()


@pytest.mark.parametrize('tall', [True, False])
def test_pin_takes_the_longer_straight_run(tall):
    # an L of li1 through the pin, with the vertical or the horizontal leg the longer
    long, short = 1000, 400
    vertical = db.Box(-85, -85, 85, long if tall else short)
    horizontal = db.Box(-85, -85, short if tall else long, 85)
    pin = finish.pin_rectangle(db.Region(vertical) + db.Region(horizontal), 0, 0, 85)
    print(f'pin {pin}')
    assert pin == (vertical if tall else horizontal)


def test_pin_away_from_li1_fails(target, tmp_path):
    print('finishing dvnand2_1 with a port C that has no pin')
    with pytest.raises(finish.FinishError, match='no pin for C'):
        finish.finish(target, built('dvnand2_1/raw.gds'), str(tmp_path / 'out.gds'), 'icor_hs__dvnand2_1',
                      ['A', 'AB', 'B', 'BB', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y', 'YB'])


def test_missing_raw_drawing_fails(target, tmp_path):
    with pytest.raises(Exception):
        finish.finish(target, str(tmp_path / 'absent.gds'), str(tmp_path / 'out.gds'), 'icor_hs__tap_1',
                      ['VGND', 'VPWR'])
