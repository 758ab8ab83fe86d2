# Shared paths and the target template
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, 'build', 'icor_hs')


@pytest.fixture(scope='session')
def target():
    from icor import template
    return template.load(os.path.join(ROOT, 'templates', 'hs333.py'))


def built(path):
    full = os.path.join(BUILD, path)
    if not os.path.exists(full):
        pytest.fail(f'{full} is missing: run make first')
    return full
