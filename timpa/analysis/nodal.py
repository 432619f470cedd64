import math

import numpy as np

from timpa.analysis import response

GROUND = "0"
POLISH = 4


class Network:
    """A linear small-signal network solved by nodal analysis.

    Elements are conductances and capacitors between two nodes, and transconductances that drive
    gm * (v(plus) - v(minus)) into a node. Nodes that are not unknowns are sources, given their voltage at
    each solve.
    """

    def __init__(self, unknowns):
        self.unknowns = list(unknowns)
        self.index = {node: number for number, node in enumerate(self.unknowns)}
        size = len(self.unknowns)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        self.sources = {}

    def _stamp(self, matrix, row_node, column_node, value):
        if row_node not in self.index:
            return
        if column_node in self.index:
            matrix[self.index[row_node], self.index[column_node]] += value
        elif column_node != GROUND:
            self.sources.setdefault((row_node, column_node), [0.0, 0.0])
            self.sources[(row_node, column_node)][0 if matrix is self.conductance else 1] += value

    def _two_terminal(self, matrix, first, second, value):
        self._stamp(matrix, first, first, value)
        self._stamp(matrix, second, second, value)
        self._stamp(matrix, first, second, -value)
        self._stamp(matrix, second, first, -value)

    def g(self, first, second, value):
        self._two_terminal(self.conductance, first, second, value)

    def c(self, first, second, value):
        self._two_terminal(self.capacitance, first, second, value)

    def gm(self, into, plus, minus, value):
        # current gm (v(plus) - v(minus)) flows into node into, so it sits on the left as -gm
        self._stamp(self.conductance, into, plus, -value)
        self._stamp(self.conductance, into, minus, value)

    def solve(self, frequency, voltages):
        s = 2j * math.pi * frequency
        matrix = self.conductance + s * self.capacitance
        vector = np.zeros(len(self.unknowns), dtype=complex)
        for (node, source), (conductance, capacitance) in self.sources.items():
            if source not in voltages:
                raise KeyError(f"no voltage given for source node {source}")
            vector[self.index[node]] -= (conductance + s * capacitance) * voltages[source]
        return dict(zip(self.unknowns, np.linalg.solve(matrix, vector)))

    def poles_hz(self):
        """Natural frequencies of the network with its sources at zero, slowest first.

        Solved as the eigenvalues mu of G^-1 C, with s = -1 / mu, because C is singular where a node has no
        capacitance of its own.
        """
        values = np.linalg.eigvals(np.linalg.solve(self.conductance, self.capacitance))
        largest = max(abs(values)) if len(values) else 0.0
        roots = [-1 / value for value in values if abs(value) > 1e-12 * largest]

        # Newton steps on det(G + s C), whose log has the slope trace((G + s C)^-1 C)
        polished = []
        for root in roots:
            for _ in range(POLISH):
                matrix = self.conductance + root * self.capacitance
                if np.linalg.cond(matrix) > 1e15:
                    break
                root = root - 1 / np.trace(np.linalg.solve(matrix, self.capacitance))
            polished.append(root / (2 * math.pi))
        return sorted(polished, key=abs)


def network(loop, closed=False):
    """The nested loop as elements. Open, INN and INP are sources. Closed, INN is OUT and INP the only source."""
    nodes = ["e", "pg", "ng", "out"] + (["xs"] if loop.minor else [])
    net = Network(nodes)
    feedback = "out" if closed else "inn"

    # error amplifier
    net.gm("e", feedback, "inp", loop.gm_ea)
    net.g("e", GROUND, loop.g_e)
    net.c("e", GROUND, loop.c_e)

    # drivers
    net.gm("pg", "e", GROUND, loop.gd_p)
    net.g("pg", GROUND, loop.g_pg)
    net.c("pg", GROUND, loop.c_pg)
    net.gm("ng", "e", GROUND, loop.gd_n)
    net.g("ng", GROUND, loop.g_ng)
    net.c("ng", GROUND, loop.c_ng)

    # compensation
    net.c("out", "e", loop.cm1)
    net.c("out", "pg", loop.cm2p)
    net.c("out", "ng", loop.cm2n)

    # stacks and load
    net.gm("out", GROUND, "pg", loop.gm_p)
    net.gm("out", GROUND, "ng", loop.gm_n)
    net.g("out", GROUND, loop.go_p + loop.go_n + 1 / loop.r_load)
    net.c("out", GROUND, loop.c_out + loop.c_load)

    # minor loop: xs carries the filtered sensed current as a voltage across 1 S
    if loop.minor:
        net.gm("xs", GROUND, "pg", loop.w_p * loop.gm_p)
        net.gm("xs", GROUND, "out", loop.w_p * loop.go_p)
        net.gm("xs", "ng", GROUND, loop.w_n * loop.gm_n)
        net.gm("xs", "out", GROUND, loop.w_n * loop.go_n)
        net.g("xs", GROUND, 1.0)
        if math.isfinite(loop.minor_hz):
            net.c("xs", GROUND, 1 / (2 * math.pi * loop.minor_hz))
        net.gm("pg", "xs", GROUND, loop.a_p)
        net.gm("ng", GROUND, "xs", loop.a_n)
    return net


def analyse(loop):
    """The figures of nested.analyse, from nodal solutions of the network instead of its equations."""
    opened = network(loop)
    closed = network(loop, closed=True)

    def gain(frequency):
        return -opened.solve(frequency, {"inn": 1.0, "inp": 0.0})["out"]

    def follower(frequency):
        return closed.solve(frequency, {"inp": 1.0})["out"]

    figures = response.loop_figures(gain)
    figures.update(response.follower_figures(follower))
    figures["poles_hz"] = opened.poles_hz()
    figures["closed_poles_hz"] = closed.poles_hz()
    return figures, gain
