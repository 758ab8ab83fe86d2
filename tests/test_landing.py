# Pin landings: an L1M1 via on a met1 track, clear of other nets' met1
import klayout.db as db
import pytest

from icor import finish

PIN_X = 720
TRACK = 1295


def pin_cell(target, met1=(), mcons=()):
    """A li1 pin on the pin track at x = 0.72 um over the met1 track at y = 1.295 um, plus met1 and mcons."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('pin')
    for name, boxes in (('li1', [db.Box(PIN_X - 85, 1000, PIN_X + 85, 1600)]), ('met1', met1), ('mcon', mcons)):
        for box in boxes:
            cell.shapes(layout.layer(*target.gds[name])).insert(box)
    return layout, cell


def check(target, **shapes):
    layout, cell = pin_cell(target, **shapes)
    return finish.check_landings(layout, cell, target, [('A', PIN_X, TRACK)])


def test_pin_with_its_track_free_lands(target):
    print('pin alone in the cell')
    assert check(target) == {'A': [TRACK]}


def test_pin_crossed_by_another_nets_met1_fails(target):
    print('another net runs on met1 along the pin track across the pin')
    with pytest.raises(finish.FinishError, match='has no L1M1 landing on a met1 track'):
        check(target, met1=[db.Box(0, TRACK - 70, 2000, TRACK + 70)])


def test_pin_crossed_by_its_own_met1_lands(target):
    print('the pin net itself runs on met1 across the pin, joined by an mcon')
    landing = check(target, met1=[db.Box(0, TRACK - 115, 2000, TRACK + 115)],
                    mcons=[db.Box(PIN_X - 85, TRACK - 85, PIN_X + 85, TRACK + 85)])
    assert landing == {'A': [TRACK]}


# The via pad spans 0.145 um either side of the pin in x and 0.115 um in y.
@pytest.mark.parametrize('side', [-1, 1])
@pytest.mark.parametrize('gap, lands', [(140, True), (139, False)])
def test_other_met1_along_the_track(target, side, gap, lands):
    near = PIN_X + side * (145 + gap)
    box = db.Box(near, TRACK - 70, near + side * 400, TRACK + 70)
    print(f'other net on the pin track, {gap} nm from the via pad, on side {side}')
    if lands:
        assert check(target, met1=[box]) == {'A': [TRACK]}
    else:
        with pytest.raises(finish.FinishError, match='has no L1M1 landing'):
            check(target, met1=[box])


@pytest.mark.parametrize('side', [-1, 1])
@pytest.mark.parametrize('gap, lands', [(140, True), (139, False)])
def test_other_met1_on_a_neighbouring_track(target, side, gap, lands):
    near = TRACK + side * (115 + gap)
    box = db.Box(0, near, 2000, near + side * 230)
    print(f'other net beside the pin track, {gap} nm from the via pad, on side {side}')
    if lands:
        assert check(target, met1=[box]) == {'A': [TRACK]}
    else:
        with pytest.raises(finish.FinishError, match='has no L1M1 landing'):
            check(target, met1=[box])


def test_pin_off_its_track_fails(target):
    layout, cell = pin_cell(target)
    print('pin label 0.12 um off the pin track')
    with pytest.raises(finish.FinishError, match='off the pin tracks'):
        finish.check_landings(layout, cell, target, [('A', PIN_X + 120, TRACK)])


def test_pin_without_li1_fails(target):
    layout, cell = pin_cell(target)
    print('pin label above the li1')
    with pytest.raises(finish.FinishError, match='lies on no li1'):
        finish.check_landings(layout, cell, target, [('A', PIN_X, 2035)])


def test_pin_li1_short_of_the_cut_fails(target):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('pin')
    cell.shapes(layout.layer(*target.gds['li1'])).insert(db.Box(PIN_X - 85, TRACK - 84, PIN_X + 85, TRACK + 400))
    print('li1 ends 0.084 um below the track, 1 nm short of the cut')
    with pytest.raises(finish.FinishError, match='has no L1M1 landing'):
        finish.check_landings(layout, cell, target, [('A', PIN_X, TRACK)])
