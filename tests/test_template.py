# Template loading and the width grid
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from icor import template


def test_nokit_template_is_refused():
    print('loading a template that names the kit nokit')
    result = subprocess.run([sys.executable, '-m', 'icor.template', 'check', 'tests/cases/nokit_tech.py'],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert 'nokit' in result.stderr


def test_missing_field_is_refused():
    print('loading a template without pin tracks')
    with pytest.raises(template.TemplateError, match='pin_track'):
        template.load(os.path.join(ROOT, 'tests', 'cases', 'no_pin_track_tech.py'))


def test_missing_template_is_refused():
    with pytest.raises(template.TemplateError, match='no template'):
        template.load(os.path.join(ROOT, 'tests', 'cases', 'absent_tech.py'))


def test_target_template_loads(target):
    print(f'target template: {target.library}, site {target.site}')
    assert target.site == {'name': 'icor_hs_site', 'width': 480, 'height': 3330}
    assert target.unit_cell_height == target.site['height']


@pytest.mark.parametrize('width', [0.415, 0.4225, 0.0])
def test_width_below_the_models_or_off_grid_is_refused(target, width):
    print(f'width {width} um')
    with pytest.raises(template.TemplateError):
        template.check_width(target, width)


@pytest.mark.parametrize('width, nanometres', [(0.42, 420), (1.02, 1020)])
def test_width_on_the_grid_is_accepted(target, width, nanometres):
    print(f'width {width} um')
    assert template.check_width(target, width) == nanometres
