# Failures of the layout steps
import os

import pytest

from conftest import ROOT, built
from icor import abstract, draw, netlist, place


def test_contact_column_limits(target):
    # one licon needs 0.17 um, two need 0.51 um at 0.34 um pitch
    assert len(draw.contact_rows(0, 170, target)) == 1
    assert len(draw.contact_rows(0, 509, target)) == 1
    assert len(draw.contact_rows(0, 510, target)) == 2
    with pytest.raises(ValueError):
        draw.contact_rows(0, 169, target)


def test_route_out_of_iterations_fails_by_name(tmp_path):
    print('routing dvnand2_1 with one PathFinder iteration')
    with pytest.raises(place.PlaceError, match='PathFinder iterations|lclayout failed'):
        place.place(os.path.join(ROOT, 'templates', 'hs333.py'), 'dvnand2_1', built('dvnand2_1/lclayout.sp'),
                    str(tmp_path), iterations=1)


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
