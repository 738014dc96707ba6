import numpy as np


class Sweep:
    """Drives on a fixed grid of available power, each run once and only where a figure is read.

    run(level) makes one drive and returns its record. A figure read between two drives is then
    interpolated between exactly the neighbours that a full sweep of the grid would give it.
    """

    def __init__(self, run, grid):
        grid = [float(level) for level in grid]
        if len(grid) < 2 or np.any(np.diff(grid) <= 0):
            raise ValueError("the grid needs two or more levels in rising order")
        self._run = run
        self.grid = grid
        self.runs = {}

    def run(self, level):
        if level not in self.grid:
            raise ValueError(f"{level} dBm is not on the grid")
        if level not in self.runs:
            self.runs[level] = self._run(level)
        return self.runs[level]

    def bracket(self, value, target, start=0):
        """Run neighbouring grid drives until value, which rises with drive, crosses target between two."""
        index = min(max(start, 0), len(self.grid) - 2)
        while True:
            low = value(self.run(self.grid[index]))
            high = value(self.run(self.grid[index + 1]))
            if low <= target <= high:
                return self.grid[index], self.grid[index + 1]
            if target < low and index > 0:
                index -= 1
            elif target > high and index < len(self.grid) - 2:
                index += 1
            else:
                raise SystemExit(f"the sweep from {self.grid[0]:g} to {self.grid[-1]:g} dBm never crosses {target:g}")

    def gain(self, levels):
        """Mean gain in dB of the drives at levels, each run where missing."""
        return float(np.mean([self.run(level)["pout"] - self.run(level)["pin"] for level in levels]))

    def start_for(self, pout_dbm, gain_db):
        """Grid index of the highest drive at or below the one that would give pout_dbm at gain_db."""
        return max(int(np.searchsorted(self.grid, pout_dbm - gain_db, side="right")) - 1, 0)

    def ordered(self):
        return [self.runs[level] for level in sorted(self.runs)]
