# Shared paths and the target template
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, 'build', 'icor_hs')
TRANSISTOR_CELLS = ['dvnand2_1', 'dvxor2_1', 'dvmaj3_1', 'inv_1', 'inv_4', 'buf_2', 's2d_1', 'd2s_2', 'conb_1',
                    'dvnand2_2', 'dvxor2_2', 'dvmaj3_2']


@pytest.fixture(scope='session')
def target():
    from icor import template
    return template.load(os.path.join(ROOT, 'templates', 'hs333.py'))


def built(path):
    full = os.path.join(BUILD, path)
    if not os.path.exists(full):
        pytest.fail(f'{full} is missing: run make first')
    return full


def template_with(tmp_path, min_channel):
    """A copy of the target template with another min_channel."""
    with open(os.path.join(ROOT, 'templates', 'hs333.py')) as handle:
        text = handle.read()
    line = 'min_channel = {1: 1120, 2: 1120}\n'
    assert line in text, 'the target template no longer sets min_channel as these tests expect'
    path = tmp_path / 'template.py'
    path.write_text(text.replace(line, f'min_channel = {min_channel}\n'))
    return str(path)
