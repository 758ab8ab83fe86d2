# The channel rule and the widest points of the width grid
import os
import subprocess
import sys

import pytest

from conftest import ROOT, template_with
from icor import channel, template

CASES = os.path.join(ROOT, 'tests', 'cases')


@pytest.mark.parametrize('fingers', [1, 2])
@pytest.mark.parametrize('tree, load, allowed', [
    (720, 1020, True), (1020, 720, True), (870, 870, True),
    (720, 1021, False), (1021, 720, False), (725, 1020, False),
])
def test_channel_rule_at_its_limit(target, tree, load, fingers, allowed):
    gap = template.channel(target, tree, load)
    print(f'tree {tree} nm in {fingers} fingers, load {load} nm: channel {gap} nm against {target.min_channel} nm')
    assert template.channel_allows(target, tree, load, fingers) == allowed


@pytest.mark.parametrize('limits', [{1: 1300, 2: 1120}, {1: 1120, 2: 1300}])
@pytest.mark.parametrize('fingers', [1, 2])
def test_each_finger_count_has_its_own_limit(tmp_path, limits, fingers):
    tech = template.load(template_with(tmp_path, limits))
    limit = limits[fingers]
    load = tech.unit_cell_height - 2 * tech.transistor_offset_y - 720 - limit
    print(f'min_channel {limits}, {fingers} fingers: channels of {limit} and {limit - 5} nm')
    assert template.channel(tech, 720, load) == limit
    assert template.channel_allows(tech, 720, load, fingers)
    assert not template.channel_allows(tech, 720, load + 5, fingers)
    other = 3 - fingers
    assert template.channel_allows(tech, 720, load + 5, other) == (limit - 5 >= limits[other])


def test_finger_count_without_a_limit_fails(target):
    print('three fingers, which min_channel of the target does not give')
    with pytest.raises(template.TemplateError, match='gives no channel for 3-finger points'):
        template.channel_allows(target, 420, 420, 3)


@pytest.mark.parametrize('limits, words', [
    ('1120', 'min_channel must map each finger count to a channel in nm'),
    ('[1120, 1120]', 'min_channel must map each finger count to a channel in nm'),
    ("{1: 1120, 2: '1120'}", 'min_channel must map each finger count to a channel in nm'),
    ('{1: 0, 2: 1120}', 'min_channel must map each finger count to a channel in nm'),
    ('{1: 1120, 2: True}', 'min_channel must map each finger count to a channel in nm'),
    ('{1: 1120}', 'min_channel gives no channel for two-finger points'),
    ('{2: 1120, 3: 1120}', 'min_channel gives no channel for one-finger points'),
])
def test_garbled_min_channel_is_refused(tmp_path, limits, words):
    print(f'loading a template with min_channel = {limits}')
    with pytest.raises(template.TemplateError, match=words):
        template.load(template_with(tmp_path, limits))


@pytest.mark.parametrize('point, routes', [('t1x072_l102', False), ('t2x072_l102', True)])
def test_widest_points_route_in_two_fingers_only(target, tmp_path, point, routes):
    # both leave the rule's 1.12 um; the one-finger point stays in the sizing table as unroutable
    print(f'placing dvnand2_1 at {point} with icor.place and no fallback')
    result = subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'templates/hs333.py',
                             '--cell', 'dvnand2_1', '--no-fallback', os.path.join(CASES, f'dvnand2_1_{point}.sp'),
                             str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONHASHSEED='0'))
    print((result.stdout + result.stderr).strip())
    assert (result.returncode == 0) == routes
    assert ('no route within 100 PathFinder iterations' in result.stderr) != routes
    assert template.channel_allows(target, 720, 1020, int(point[1]))


def test_grid_view_doubles_the_tree_devices():
    with open(os.path.join(CASES, 'dvnand2_1_t1x072_l102.sp')) as handle:
        view = channel.grid_view(handle.read(), 570, 2, 870, 'two fingers')
    devices = [line.split() for line in view.splitlines() if line.startswith('M')]
    print('\n'.join(' '.join(device) for device in devices))
    assert sorted(device[0] for device in devices if device[5] == 'NMOS') == \
        ['MMNA1', 'MMNA2', 'MMNAB1', 'MMNAB2', 'MMNB1', 'MMNB2', 'MMNBB1', 'MMNBB2']
    assert {device[-1] for device in devices if device[5] == 'NMOS'} == {'W=0.57u'}
    assert {device[-1] for device in devices if device[5] == 'PMOS'} == {'W=0.87u'}


@pytest.mark.parametrize('line, words', [
    ('MMN Y A VGND VGND NFET L=0.15u W=0.42u', 'neither NMOS nor PMOS'),
    ('MMN Y A VGND VGND NMOS L=0.15u', 'no width'),
])
def test_grid_view_refuses_a_garbled_device(line, words):
    print(f'grid view of: {line}')
    with pytest.raises(channel.ChannelError, match=words):
        channel.grid_view(f'.subckt x A Y VGND VPWR\n{line}\n.ends\n', 420, 1, 420, 'garbled')


def test_channel_command_without_a_view_fails(tmp_path):
    print('measuring from a view that does not exist')
    status = channel.main(['--template', os.path.join(ROOT, 'templates', 'hs333.py'), '--cell', 'dvnand2_1',
                           '--run', 'make channel', str(tmp_path / 'absent.sp'), str(tmp_path / 'out'),
                           str(tmp_path / 'channel.csv')])
    assert status == 1
    assert not (tmp_path / 'channel.csv').exists()
