# lclayout's placement repeats in fresh processes
import os
import subprocess
import sys

from conftest import ROOT, built


def place(folder):
    env = dict(os.environ, PYTHONHASHSEED='0')
    subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'templates/hs333.py', '--cell', 'dvnand2_1',
                    built('dvnand2_1/lclayout.sp'), str(folder)], cwd=ROOT, env=env, check=True)
    with open(folder / 'placement.json') as placement, open(folder / 'raw.gds', 'rb') as raw:
        return placement.read(), raw.read()


def test_two_processes_give_one_placement(tmp_path):
    first = place(tmp_path / 'first')
    second = place(tmp_path / 'second')
    assert first[0] == second[0]
    assert first[1] == second[1]
