"""MIM unit choice and capacitor rounding"""
import math
from dataclasses import dataclass, field

from .ladder import GmC


class CapacitorError(ValueError):
    pass


@dataclass
class CapacitorSet:
    side_um: float
    unit_farad: float
    pitch_um: float
    node_units: dict
    bridge_units: dict
    replica_units: int
    # the cells' own differential capacitance at each node and at the replica's output, which the MIM units do
    # not include and which every figure of the set counts
    cell_node_farad: dict = field(default_factory=dict)
    replica_cell_farad: float = 0.0

    @property
    def units(self):
        return (sum(self.node_units.values()) + 2 * sum(self.bridge_units.values())
                + self.replica_units)

    @property
    def area_um2(self):
        return self.units * self.pitch_um**2

    def circuit(self, gm):
        """Differential ladder capacitances of the rounded set with the cells' own capacitance"""
        node = {k: n * self.unit_farad + self.cell_node_farad.get(k, 0.0) for k, n in self.node_units.items()}
        bridge = {k: n * self.unit_farad / 2 for k, n in self.bridge_units.items()}
        return GmC(node, bridge, gm)

    @property
    def replica_farad(self):
        """The replica's MIM capacitance"""
        return self.replica_units * self.unit_farad

    @property
    def replica_total_farad(self):
        """What the replica integrates on: its MIM capacitance and its own cell's output capacitance"""
        return self.replica_farad + self.replica_cell_farad


def unit_farad(mim, side_um):
    return mim.farad_per_um2 * (side_um + mim.edge_growth_um) ** 2


def _even(value):
    return 2 * max(1, round(value / 2))


def quantise(ideal, replica_farad, mim, side_um, cells=None, replica_cell=0.0):
    """Whole units; floating capacitors in two equal halves, bridging ones per half

    ideal and replica_farad are the capacitances that each node must have in all; cells (differential farads at
    each node) and replica_cell are what the transconductors already put there, so the units round the rest.
    """
    if side_um < mim.min_side_um:
        raise CapacitorError(f"a {side_um} um unit is below the {mim.min_side_um} um minimum")
    cells = {k: cells.get(k, 0.0) for k in ideal.node} if cells else {k: 0.0 for k in ideal.node}
    unit = unit_farad(mim, side_um)
    node_units = {k: _even((c - cells[k]) / unit) for k, c in ideal.node.items()}
    bridge_units = {k: max(1, round(2 * c / unit)) for k, c in ideal.bridge.items()}
    replica_units = _even((replica_farad - replica_cell) / unit)
    return CapacitorSet(side_um, unit, side_um + mim.gap_um, node_units, bridge_units, replica_units,
                        cells, replica_cell)


def candidate_sides(mim, ideal):
    """Unit sides on the grid from the minimum up to the one that leaves the smallest capacitor two units"""
    smallest = min(min(ideal.node.values()), 2 * min(ideal.bridge.values()))
    largest_unit = smallest / 2
    largest_side = math.sqrt(largest_unit / mim.farad_per_um2) - mim.edge_growth_um
    steps = int(math.floor((largest_side - mim.min_side_um) / mim.grid_um + 1e-9))
    if steps < 0:
        raise CapacitorError(f"the smallest capacitor, {smallest * 1e15:.2f} fF, is below two of the smallest "
                             f"MIM units ({2 * unit_farad(mim, mim.min_side_um) * 1e15:.2f} fF)")
    return [round(mim.min_side_um + i * mim.grid_um, 6) for i in range(steps + 1)]


def choose_unit(ideal, replica_farad, mim, accept, explain=None, cells=None, replica_cell=0.0):
    """Least-area rounded set that accept() passes, trying the smallest areas first

    explain(sets), where given, says why every set failed.
    """
    sets = [quantise(ideal, replica_farad, mim, side, cells, replica_cell) for side in candidate_sides(mim, ideal)]
    sets.sort(key=lambda c: (c.area_um2, -c.side_um))
    tried = 0
    for capacitors in sets:
        tried += 1
        if accept(capacitors):
            return capacitors, tried
    reason = f"; {explain(sets)}" if explain else ""
    raise CapacitorError(f"no MIM unit among {len(sets)} sizes keeps the figures after rounding{reason}")
