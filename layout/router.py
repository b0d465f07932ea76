# ----------------------------------------------------------------------------
# router.py  grid router on Metal1 to Metal5 for the column's periphery
# ----------------------------------------------------------------------------
# Every wire and pad is 0.29 um wide and sits on the grid, so two nets on
# neighbouring tracks keep 0.21 um. Fixed shapes block the grid by their
# true size. A path never climbs two cuts in one place, because a bare pad
# between two stacked cuts is below the minimum metal area.
import heapq
import os
import sys

LAYERS = 5
HALF = 0.145
SPACING = (0.18, 0.21, 0.21, 0.21, 0.21)    # Metal1 to Metal5
WIRE_SPACING = (0.22, 0.21, 0.21, 0.21, 0.21)   # Metal1 wider than 0.15 um over 1 um of run
WIRE_HALF = (0.105, 0.145, 0.145, 0.145, 0.145)
PREFERRED = ("x", "y", "x", "y", "y")       # direction of each layer
STEP_COST = (4.0, 1.0, 1.0, 1.2, 1.4)
WRONG_WAY = 3.0
CUT_COST = 2.0


class Grid:
    def __init__(self, xs, ys):
        self.xs, self.ys = list(xs), list(ys)
        self.fixed = [[] for _ in range(LAYERS)]        # (box, net) per layer
        self.owner = {}                                  # (layer, i, j) -> net
        self.pins = {}                                   # net -> set of nodes
        self.paths = {}                                  # net -> (nodes, edges, cuts)
        self.calm = set()                                # supplies
        self.keep_out = set()                            # nodes that no net may take but near its own pin
        self.quiet_out = set()                           # nodes left to the supplies

    # ------------------------------------------------------------------------
    # Set-up
    # ------------------------------------------------------------------------
    def block(self, layer, box, net=None):
        self.fixed[layer].append((box, net))

    def pin(self, net, layer, i, j):
        self.pins.setdefault(net, set()).add((layer, i, j))

    def node_box(self, i, j):
        x, y = self.xs[i], self.ys[j]
        return (x - HALF, y - HALF, x + HALF, y + HALF)

    def _conflicts(self, layer, box, spacing=SPACING):
        gap = spacing[layer] - 0.001
        x0, y0, x1, y1 = box
        found = set()
        for (a0, b0, a1, b1), net in self.fixed[layer]:
            if a0 < x1 + gap and a1 > x0 - gap and b0 < y1 + gap and b1 > y0 - gap:
                found.add(net)
        return found

    def prepare(self):
        """Which nets each node and each step may carry, from the fixed shapes."""
        self.node_nets, self.step_nets = {}, {}
        for layer in range(LAYERS):
            for i in range(len(self.xs)):
                for j in range(len(self.ys)):
                    self.node_nets[layer, i, j] = self._conflicts(layer, self.node_box(i, j))
                    for di, dj in ((1, 0), (0, 1)):
                        if i + di < len(self.xs) and j + dj < len(self.ys):
                            a, b = self.node_box(i, j), self.node_box(i + di, j + dj)
                            box = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                            self.step_nets[layer, i, j, di, dj] = self._conflicts(layer, box, WIRE_SPACING)

    # ------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------
    # Nets negotiate for nodes: a shared node costs more on every pass, and
    # more again for each pass it stayed shared, until no node is shared.
    def _free(self, net, node):
        layer, i, j = node
        own = self.pins.get(net, ())
        if node in self.keep_out and node not in own and not any((layer - 1, i, j + step) in own for step in (-1, 0, 1)):
            return False
        if node in self.quiet_out and net not in self.calm and node not in own and (layer - 1, i, j) not in own:
            return False
        return not (self.node_nets[node] - {net}) and self.pinned.get(node, net) == net

    def _step_free(self, net, layer, i, j, di, dj):
        if di < 0 or dj < 0:
            i, j, di, dj = i + di, j + dj, -di, -dj
        return not (self.step_nets[layer, i, j, di, dj] - {net})

    def _node_cost(self, net, node):
        users = self.users.get(node, set()) - {net}
        return (1.0 + self.history.get(node, 0.0)) * (1.0 + self.pressure * len(users))

    def _neighbours(self, net, node, climbed):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                other = (layer, ni, nj)
                if self._free(net, other) and self._step_free(net, layer, i, j, di, dj):
                    along = "x" if di else "y"
                    cost = STEP_COST[layer] * (1 if along == PREFERRED[layer] else WRONG_WAY)
                    yield other, cost * self._node_cost(net, other), False
        if not climbed:
            for dl in (1, -1):
                if 0 <= layer + dl < LAYERS:
                    other = (layer + dl, i, j)
                    if self._free(net, other):
                        yield other, CUT_COST * self._node_cost(net, other), True

    def _route(self, net, tree, targets):
        """Cheapest path from the tree to any target."""
        queue = [(0.0, node, False) for node in tree]
        heapq.heapify(queue)
        seen, came = {}, {}
        for node in tree:
            seen[node, False] = 0.0
        while queue:
            cost, node, climbed = heapq.heappop(queue)
            if seen.get((node, climbed), 1e18) < cost:
                continue
            if node in targets:
                path, state = [node], (node, climbed)
                while state in came:
                    state = came[state]
                    path.append(state[0])
                return path[::-1]
            for other, step, is_cut in self._neighbours(net, node, climbed):
                state = (other, is_cut)
                total = cost + step
                if total < seen.get(state, 1e18):
                    seen[state] = total
                    came[state] = (node, climbed)
                    heapq.heappush(queue, (total, other, is_cut))
        return None

    def route_net(self, net):
        pins = sorted(self.pins[net])
        tree = {pins[0]}
        nodes, edges, cuts = {pins[0]}, set(), set()
        remaining = set(pins[1:]) - tree
        while remaining:
            path = self._route(net, tree, remaining)
            if path is None:
                raise RuntimeError(f"router: net {net} has a pin that can't be reached, one of {sorted(remaining)[:4]}")
            for a, b in zip(path, path[1:]):
                if a[0] == b[0]:
                    edges.add((a, b) if a < b else (b, a))
                else:
                    cuts.add((min(a[0], b[0]), a[1], a[2]))
            tree.update(path)
            nodes.update(path)
            remaining -= set(path)
        return nodes, edges, cuts

    def route(self, order, passes=60):
        """Route every net, then reroute all until no node is shared."""
        self.pinned = {node: net for net, nodes in self.pins.items() for node in nodes}
        self.users, self.history, self.pressure = {}, {}, 0.5
        self.paths = {}
        for attempt in range(passes):
            for net in order:
                if net in self.paths:
                    for node in self.paths[net][0]:
                        self.users[node].discard(net)
                self.paths[net] = self.route_net(net)
                for node in self.paths[net][0]:
                    self.users.setdefault(node, set()).add(net)
            shared = [node for node, nets in self.users.items() if len(nets) > 1]
            if os.environ.get("ROUTER_TRACE"):
                print(f"pass {attempt}: {len(shared)} shared nodes", file=sys.stderr)
            if not shared:
                return attempt
            for node in shared:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            self.pressure *= 1.6
        raise RuntimeError(f"router: {len(shared)} nodes still shared, for example {shared[:3]}")

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def draw(self, drawing, metals, cuts):
        for net, (nodes, edges, vias) in self.paths.items():
            for layer, i, j in nodes:
                drawing.box(metals[layer], *self.node_box(i, j))
            for (layer, i, j), (_, k, m) in edges:
                half = WIRE_HALF[layer]
                x0, x1 = sorted((self.xs[i], self.xs[k]))
                y0, y1 = sorted((self.ys[j], self.ys[m]))
                drawing.box(metals[layer], x0 - half, y0 - half, x1 + half, y1 + half)
            for layer, i, j in vias:
                drawing.square(cuts[layer], self.xs[i], self.ys[j], 0.19)
                drawing.box(metals[layer], *self.node_box(i, j))
                drawing.box(metals[layer + 1], *self.node_box(i, j))
