import numpy as np


class Network:
    """Capacitors between named nodes, solved by charge conservation on each floating island."""

    def __init__(self):
        self.caps = []
        self.voltage = {"VSS": 0.0}
        self._arrays = None

    def add(self, a, b, farads):
        if farads < 0:
            raise ValueError(f"negative capacitor {a}-{b}")
        self.caps.append((a, b, farads))
        self.voltage.setdefault(a, 0.0)
        self.voltage.setdefault(b, 0.0)
        self._arrays = None

    def nodes(self):
        return list(self.voltage)

    def _indexed(self):
        """Node order and, for each capacitor seen from either plate, its near and far node."""
        if self._arrays is None:
            names = list(self.voltage)
            position = {name: k for k, name in enumerate(names)}
            first = np.array([position[a] for a, _, _ in self.caps], dtype=int)
            second = np.array([position[b] for _, b, _ in self.caps], dtype=int)
            farads = np.array([c for _, _, c in self.caps], dtype=float)
            self._arrays = (names, np.concatenate((first, second)), np.concatenate((second, first)),
                            np.concatenate((farads, farads)))
        return self._arrays

    def prepare(self, owner, fixed):
        """The charge equations of a new connection state, from the voltages before the change.

        owner maps every node to the island it now belongs to (a node that is absent is an island
        of its own); fixed maps islands held by a source to their voltage. Each other island keeps
        the charge that its plates held just before the change.
        """
        names, near, far, farads = self._indexed()
        island = [owner.get(node, node) for node in names]
        free = sorted({name for name in island if name not in fixed})
        index = {name: k for k, name in enumerate(free)}
        size = len(free)
        row_of = np.array([index.get(name, -1) for name in island], dtype=int)
        held = np.array([fixed.get(name, 0.0) for name in island], dtype=float)
        volts = np.array([self.voltage[node] for node in names], dtype=float)

        rows, columns = row_of[near], row_of[far]
        counted = rows >= 0
        to_free = counted & (columns >= 0)
        to_held = counted & (columns < 0)
        charge = np.bincount(rows[counted], farads[counted] * (volts[near] - volts[far])[counted], minlength=size)
        charge += np.bincount(rows[to_held], farads[to_held] * held[far][to_held], minlength=size)
        matrix = np.zeros((size, size))
        matrix[np.arange(size), np.arange(size)] = np.bincount(rows[counted], farads[counted], minlength=size)
        np.add.at(matrix, (rows[to_free], columns[to_free]), -farads[to_free])
        return island, index, matrix, charge, dict(fixed)

    def apply(self, prepared, injected=None):
        """Solve a prepared state, with `injected` charge added to some islands, and set every node."""
        island, index, matrix, charge, fixed = prepared
        if injected:
            charge = charge.copy()
            for name, extra in injected.items():
                if name in index:
                    charge[index[name]] += extra
        solved = np.linalg.solve(matrix, charge) if index else []
        level = dict(fixed)
        level.update({name: solved[k] for name, k in index.items()})
        for node, name in zip(self._indexed()[0], island):
            self.voltage[node] = level[name]
        self.voltage["VSS"] = 0.0
        return self.voltage

    def settle(self, owner, fixed, injected=None):
        """Move to a new connection state; see prepare and apply."""
        return self.apply(self.prepare(owner, fixed), injected)
