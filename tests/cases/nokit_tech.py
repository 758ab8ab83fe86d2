# Target template moved onto a kit that this machine lacks
import os
import runpy

globals().update(runpy.run_path(os.path.join(os.path.dirname(__file__), '..', '..', 'templates', 'hs333.py')))
kit = 'nokit'
