# Target template with its pin tracks left out
import os
import runpy

globals().update(runpy.run_path(os.path.join(os.path.dirname(__file__), '..', '..', 'templates', 'hs333.py')))
del pin_track
