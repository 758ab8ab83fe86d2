# Failures of the layout steps
import os

import pytest

from conftest import ROOT, built
from icor import abstract, draw, finish, netlist, place


def test_contact_column_limits(target):
    # one licon needs 0.17 um, two need 0.51 um at 0.34 um pitch
    assert len(draw.contact_rows(0, 170, target)) == 1
    assert len(draw.contact_rows(0, 509, target)) == 1
    assert len(draw.contact_rows(0, 510, target)) == 2
    with pytest.raises(ValueError):
        draw.contact_rows(0, 169, target)


def test_route_out_of_iterations_fails_by_name(tmp_path):
    print('routing dvnand2_1 with one PathFinder iteration and no fallback')
    with pytest.raises(place.RouteError, match='no candidate routed.*no route within 1 PathFinder iterations'):
        place.place(os.path.join(ROOT, 'templates', 'hs333.py'), 'dvnand2_1', built('dvnand2_1/lclayout.sp'),
                    str(tmp_path), iterations=1, fallback=False)
    assert not (tmp_path / 'raw.gds').exists()


def test_cell_that_no_candidate_routes_is_drawn(tmp_path):
    print('routing dvnand2_1 with one PathFinder iteration, then the fallback writer')
    summary = place.place(os.path.join(ROOT, 'templates', 'hs333.py'), 'dvnand2_1', built('dvnand2_1/lclayout.sp'),
                          str(tmp_path), iterations=1)
    print(summary['reason'])
    assert summary['outcome'] == 'drawn'
    assert [result['routed'] for result in summary['candidates']] == [False] * len(summary['candidates'])
    assert (tmp_path / 'raw.gds').exists()
    assert (tmp_path / 'draw.json').exists()


def test_abstract_of_a_port_without_a_label_fails(target, tmp_path):
    circuit = netlist.parse(built('spice/icor_hs__tap_1.spice'))
    circuit.ports.append('VPB')
    schematic = tmp_path / 'tap_1.spice'
    netlist.write_spice(circuit, str(schematic), 'tap_1 with a port the layout lacks')
    print('writing the abstract of tap_1 with a VPB port that has no label')
    with pytest.raises(abstract.AbstractError, match='no LEF'):
        abstract.write_lef(target, built('gds/icor_hs__tap_1.gds'), 'icor_hs__tap_1', str(schematic),
                           str(tmp_path / 'tap_1.lef'))


def test_port_classes():
    circuit = netlist.parse(built('spice/icor_hs__dvnand2_1.spice'))
    classes = {name: (kind, use) for name, kind, use in abstract.port_classes(circuit)}
    print(classes)
    assert classes['A'] == ('input', 'signal')
    assert classes['Y'] == ('output', 'signal')
    assert classes['VPB'] == ('inout', 'power')
    assert classes['VGND'] == ('inout', 'ground')


def test_view_with_two_subcircuits_fails_naming_the_cell(tmp_path):
    print('placing inv_1 from a view that holds a second subcircuit')
    with pytest.raises(place.PlaceError, match='icor_hs__inv_1: the netlist must hold this one subcircuit'):
        place.place(os.path.join(ROOT, 'templates', 'hs333.py'), 'inv_1',
                    os.path.join(ROOT, 'tests', 'cases', 'two_subckts.sp'), str(tmp_path))


@pytest.mark.parametrize('raw, status', [('tap_1/raw.gds', 0), ('tap_1/absent.gds', 1)])
def test_finish_command_returns_its_status(tmp_path, raw, status):
    print(f'finishing {raw}')
    arguments = ['--template', os.path.join(ROOT, 'templates', 'hs333.py'), '--cell', 'icor_hs__tap_1',
                 '--schematic', built('spice/icor_hs__tap_1.spice'),
                 os.path.join(os.path.dirname(built('tap_1/raw.gds')), os.path.basename(raw)),
                 str(tmp_path / 'tap_1.gds')]
    assert finish.main(arguments) == status
