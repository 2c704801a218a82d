"""Gaussian tail and its inverse, written here apart from the model so the tests check it."""

import math


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def q_inverse(p):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if q(middle) > p else (low, middle)
    return 0.5 * (low + high)
