import numpy as np


class Network:
    """Capacitors between named nodes, solved by charge conservation on each floating island."""

    def __init__(self):
        self.caps = []
        self.voltage = {"VSS": 0.0}

    def add(self, a, b, farads):
        if farads < 0:
            raise ValueError(f"negative capacitor {a}-{b}")
        self.caps.append((a, b, farads))
        self.voltage.setdefault(a, 0.0)
        self.voltage.setdefault(b, 0.0)

    def nodes(self):
        return list(self.voltage)

    def settle(self, owner, fixed, injected=None):
        """Move to a new connection state.

        owner maps every node to the island it now belongs to (a node that is absent is an island
        of its own); fixed maps islands held by a source to their voltage. Each other island keeps
        the charge that its plates held just before the change, plus what `injected` adds to it.
        """
        island = {node: owner.get(node, node) for node in self.voltage}
        free = sorted({name for name in island.values() if name not in fixed})
        index = {name: k for k, name in enumerate(free)}
        size = len(free)
        matrix = np.zeros((size, size))
        charge = np.zeros(size)
        for a, b, farads in self.caps:
            for near, far in ((a, b), (b, a)):
                i = island[near]
                if i in fixed:
                    continue
                row = index[i]
                charge[row] += farads * (self.voltage[near] - self.voltage[far])
                matrix[row, row] += farads
                j = island[far]
                if j in fixed:
                    charge[row] += farads * fixed[j]
                else:
                    matrix[row, index[j]] -= farads
        for name, extra in (injected or {}).items():
            if name in index:
                charge[index[name]] += extra
        solved = np.linalg.solve(matrix, charge) if size else []
        level = dict(fixed)
        level.update({name: solved[k] for name, k in index.items()})
        for node in self.voltage:
            self.voltage[node] = level[island[node]]
        self.voltage["VSS"] = 0.0
        return self.voltage
