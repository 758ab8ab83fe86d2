# Helper that reaches one module further
from icor.deep import DEPTH


def value():
    return DEPTH
