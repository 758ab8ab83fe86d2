# Schematic netlists and the lclayout view
import os

import pytest
from lccommon.net_util import load_transistor_netlist
from lclayout.data_types import ChannelType

from conftest import ROOT
from icor import netlist


@pytest.fixture(scope='module')
def dvnand2_1(tmp_path_factory):
    folder = tmp_path_factory.mktemp('dvnand2_1')
    print('netlisting cells/dvnand2_1.sch with xschem')
    lvs = folder / 'schematic.spice'
    netlist.schematic(os.path.join(ROOT, 'templates', 'hs333.py'), 'dvnand2_1',
                      os.path.join(ROOT, 'cells', 'dvnand2_1.sch'), str(lvs))
    return lvs


def test_schematic_keeps_the_subckt_and_kit_devices(dvnand2_1):
    circuit = netlist.parse(str(dvnand2_1))
    print(f'{circuit.name}: ports {circuit.ports}')
    assert circuit.name == 'icor_hs__dvnand2_1'
    assert circuit.ports == ['A', 'AB', 'B', 'BB', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y', 'YB']
    assert sorted(device.model for device in circuit.devices) == ['nfet_01v8_lvt'] * 4 + ['pfet_01v8'] * 2


def test_lclayout_view_loads_as_four_nmos_and_two_pmos(dvnand2_1, tmp_path):
    view = tmp_path / 'lclayout.sp'
    netlist.write_lclayout_view(netlist.parse(str(dvnand2_1)), str(view))
    transistors, pins = load_transistor_netlist(str(view), 'icor_hs__dvnand2_1')
    kinds = [transistor.channel_type for transistor in transistors]
    print(f'lclayout reads {kinds.count(ChannelType.NMOS)} NMOS and {kinds.count(ChannelType.PMOS)} PMOS')
    assert kinds.count(ChannelType.NMOS) == 4
    assert kinds.count(ChannelType.PMOS) == 2
    assert not {'VPB', 'VNB'} & set(pins)


@pytest.mark.parametrize('case', ['garbled.spice', 'unended.spice', 'bad_fingers.spice', 'absent.spice'])
def test_broken_netlist_fails(case):
    print(f'reading tests/cases/{case}')
    with pytest.raises((netlist.NetlistError, OSError)):
        netlist.parse(os.path.join(ROOT, 'tests', 'cases', case))
