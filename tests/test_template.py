# Template loading and the width grid
import os
import subprocess
import sys

import pytest

from conftest import ROOT, built
from icor import template


def test_nokit_template_is_refused_by_the_draw_command(tmp_path):
    out = tmp_path / 'inv_1'
    print('drawing inv_1 as make does, with a template that names the kit nokit')
    result = subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'tests/cases/nokit_tech.py',
                             '--cell', 'inv_1', built('inv_1/lclayout.sp'), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'kit nokit is not a folder under PDK_ROOT' in result.stderr
    assert not out.exists()


def test_missing_field_is_refused():
    print('loading a template without pin tracks')
    with pytest.raises(template.TemplateError, match='template lacks pin_track'):
        template.load(os.path.join(ROOT, 'tests', 'cases', 'no_pin_track_tech.py'))


def test_site_lef_goes_to_standard_output_without_a_file():
    print('writing the site LEF to standard output')
    result = subprocess.run([sys.executable, '-m', 'icor.template', 'site-lef', 'templates/hs333.py'],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert 'SITE icor_hs_site' in result.stdout
    assert 'SIZE 0.480 BY 3.330 ;' in result.stdout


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
