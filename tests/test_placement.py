# lclayout's placement repeats in fresh processes
import os
import subprocess
import sys

import pytest

from conftest import ROOT, built


def place(cell, folder):
    env = dict(os.environ, PYTHONHASHSEED='0')
    subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'templates/hs333.py', '--cell', cell,
                    built(f'{cell}/lclayout.sp'), str(folder)], cwd=ROOT, env=env, check=True)
    with open(folder / 'placement.json') as placement, open(folder / 'raw.gds', 'rb') as raw:
        return placement.read(), raw.read()


@pytest.mark.parametrize('cell', ['dvnand2_1', 's2d_1'])
def test_two_processes_give_one_placement(tmp_path, cell):
    first = place(cell, tmp_path / 'first')
    second = place(cell, tmp_path / 'second')
    assert first[0] == second[0]
    assert first[1] == second[1]
