import numpy as np


class _Voltages:
    """Node voltages of a network by name, kept in one array."""

    def __init__(self, network):
        self._network = network

    def __getitem__(self, name):
        return float(self._network._volts[self._network._position[name]])

    def __setitem__(self, name, value):
        self._network._volts[self._network._position[name]] = value

    def __contains__(self, name):
        return name in self._network._position

    def __iter__(self):
        return iter(self._network._names)

    def setdefault(self, name, value):
        self._network._node(name, value)
        return self[name]


class Network:
    """Capacitors between named nodes, solved by charge conservation on each floating island."""

    def __init__(self):
        self.caps = []
        self._names, self._position, self._volts = [], {}, []
        self._node("VSS")
        self.voltage = _Voltages(self)
        self._arrays = None

    def _node(self, name, value=0.0):
        if name not in self._position:
            self._position[name] = len(self._names)
            self._names.append(name)
            if isinstance(self._volts, list):
                self._volts.append(value)
            else:
                self._volts = np.append(self._volts, value)
            self._arrays = None

    def add(self, a, b, farads):
        if farads < 0:
            raise ValueError(f"negative capacitor {a}-{b}")
        self.caps.append((a, b, farads))
        self._node(a)
        self._node(b)
        self._arrays = None

    def nodes(self):
        return list(self._names)

    def _indexed(self):
        """Node order and, for each capacitor seen from either plate, its near and far node."""
        if self._arrays is None:
            position = self._position
            first = np.array([position[a] for a, _, _ in self.caps], dtype=int)
            second = np.array([position[b] for _, b, _ in self.caps], dtype=int)
            farads = np.array([c for _, _, c in self.caps], dtype=float)
            self._volts = np.array(self._volts, dtype=float)
            self._arrays = (self._names, np.concatenate((first, second)), np.concatenate((second, first)),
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
        held_names = list(fixed)
        place = {name: size + k for k, name in enumerate(held_names)}
        place.update(index)
        source = np.array([place[name] for name in island], dtype=int)
        row_of = np.where(source < size, source, -1)
        held = np.concatenate((np.zeros(size), np.array([fixed[name] for name in held_names], dtype=float)))[source]
        volts = self._volts

        rows, columns = row_of[near], row_of[far]
        counted = rows >= 0
        to_free = counted & (columns >= 0)
        to_held = counted & (columns < 0)
        charge = np.bincount(rows[counted], farads[counted] * (volts[near] - volts[far])[counted], minlength=size)
        charge += np.bincount(rows[to_held], farads[to_held] * held[far][to_held], minlength=size)
        matrix = np.zeros((size, size))
        matrix[np.arange(size), np.arange(size)] = np.bincount(rows[counted], farads[counted], minlength=size)
        np.add.at(matrix, (rows[to_free], columns[to_free]), -farads[to_free])
        # every pass of a settle solves the same matrix, so it is inverted once
        inverse = np.linalg.inv(matrix) if size else None
        fixed_values = np.array([fixed[name] for name in held_names], dtype=float)
        return index, inverse, charge, fixed_values, source

    def apply(self, prepared, injected=None):
        """Solve a prepared state, with `injected` charge added to some islands, and set every node."""
        index, inverse, charge, fixed_values, source = prepared
        if injected:
            charge = charge.copy()
            for name, extra in injected.items():
                if name in index:
                    charge[index[name]] += extra
        solved = inverse @ charge if index else np.zeros(0)
        self._volts = np.concatenate((solved, fixed_values))[source]
        self._volts[self._position["VSS"]] = 0.0
        return self.voltage

    def settle(self, owner, fixed, injected=None):
        """Move to a new connection state; see prepare and apply."""
        return self.apply(self.prepare(owner, fixed), injected)
