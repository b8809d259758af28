"""LIMQA's behavioural model, fitted from block simulations at one process corner."""

import numpy as np

from limqa.model import blocks
from limqa.model.tank import Point
from limqa.spice import Setup

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 27.0, 85.0)


class Model:
    """Block data on a grid of supply and temperature at one process corner."""

    def __init__(self, setup, data):
        self.setup = setup
        self.data = data
        self.supplies = sorted({vdd for vdd, _ in data})
        self.temperatures = sorted({temp for _, temp in data})
        if len(data) != len(self.supplies) * len(self.temperatures):
            raise ValueError("the block data must fill its grid of supply and temperature")

    @classmethod
    def fit(cls, corner=None, rundir=None, view=None, supplies=None, temperatures=None, setup=None):
        """Run the block simulations; by default at the corner's own supply and temperature."""
        setup = setup or Setup(corner, rundir, view=view)
        supplies = supplies or (setup.vdd,)
        temperatures = temperatures or (setup.temp,)
        data = {(vdd, temp): blocks.simulate(setup, vdd, temp) for vdd in supplies for temp in temperatures}
        return cls(setup, data)

    def at(self, vdd=None, temp=None, **options):
        """The model at a supply and temperature inside the grid, linear between its points."""
        vdd = self.setup.vdd if vdd is None else vdd
        temp = self.setup.temp if temp is None else temp
        (v0, v1), wv = bracket(self.supplies, vdd, "supply")
        (t0, t1), wt = bracket(self.temperatures, temp, "temperature")
        low = self.data[(v0, t0)].blend(self.data[(v0, t1)], wt)
        high = self.data[(v1, t0)].blend(self.data[(v1, t1)], wt)
        data = low.blend(high, wv)
        data.vdd, data.temp = vdd, temp
        return Point(data, **options)


def bracket(grid, value, what):
    """Neighbours of value on a sorted grid and the weight of the upper one."""
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise ValueError(f"{what} {value:g} lies outside the fitted {grid[0]:g} to {grid[-1]:g}")
    if len(grid) == 1:
        return (grid[0], grid[0]), 0.0
    k = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
    k = max(k, 0)
    low, high = grid[k], grid[k + 1]
    return (low, high), (value - low) / (high - low)
