# Step that imports a helper inside a function
import os


def run():
    from icor import helper
    return helper.value(), os.path.join('magic', 'step.tcl')
