import heapq
import itertools

import numpy as np

WIRE = 0.16                  # M1.a
HALF = WIRE / 2
SPACE = 0.18                 # M1.b
WIDE_SPACE = 0.22            # M1.e, beside the rails
STEP = 0.02
TURN = 0.25                  # cost of a bend, in um of wire
EPSILON = 1e-6


class RouteError(Exception):
    pass


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def overlaps(first, second):
    return (first[0] < second[2] - EPSILON and second[0] < first[2] - EPSILON and
            first[1] < second[3] - EPSILON and second[1] < first[3] - EPSILON)


def contains(outer, inner):
    return (outer[0] <= inner[0] + EPSILON and outer[1] <= inner[1] + EPSILON and
            inner[2] <= outer[2] + EPSILON and inner[3] <= outer[3] + EPSILON)


class Board:
    """Metal1 of one cell: shapes by net, with a maze router for more wire."""

    def __init__(self, area, wide=()):
        self.area = area                 # where a wire's edges may lie
        self.shapes = {}
        self.wide = set(wide)            # nets whose shapes ask for the wide-metal space

    def add(self, net, box):
        self.shapes.setdefault(net, []).append(tuple(round(value, 4) for value in box))

    def clearance(self, net):
        return WIDE_SPACE if net in self.wide else SPACE

    def free(self, net, box):
        """Whether a box of net keeps its space from every other net and stays inside the area."""
        if not contains(self.area, box):
            return False
        for other, boxes in self.shapes.items():
            if other == net:
                continue
            space = self.clearance(other)
            if any(overlaps(grow(shape, space), box) for shape in boxes):
                return False
        return True

    # GRID

    def grid(self, net, terminals):
        x0, y0, x1, y1 = self.area
        xs = set(np.round(np.arange(x0 + HALF, x1 - HALF + EPSILON, STEP), 4))
        ys = set(np.round(np.arange(y0 + HALF, y1 - HALF + EPSILON, STEP), 4))
        # centres of the terminals, so a wire can run exactly along one
        for box in itertools.chain.from_iterable(terminals):
            for x in ((box[0] + box[2]) / 2, box[0] + HALF, box[2] - HALF):
                if x0 + HALF - EPSILON <= x <= x1 - HALF + EPSILON:
                    xs.add(round(x, 4))
            for y in ((box[1] + box[3]) / 2, box[1] + HALF, box[3] - HALF):
                if y0 + HALF - EPSILON <= y <= y1 - HALF + EPSILON:
                    ys.add(round(y, 4))
        xs = np.array(sorted(xs))
        ys = np.array(sorted(ys))
        blocked = np.zeros((len(xs), len(ys)), dtype=bool)
        for other, boxes in self.shapes.items():
            if other == net:
                continue
            space = self.clearance(other) + HALF
            for box in boxes:
                left, bottom, right, top = grow(box, space)
                i0 = np.searchsorted(xs, left + EPSILON, side="left")
                i1 = np.searchsorted(xs, right - EPSILON, side="right")
                j0 = np.searchsorted(ys, bottom + EPSILON, side="left")
                j1 = np.searchsorted(ys, top - EPSILON, side="right")
                blocked[i0:i1, j0:j1] = True
        return xs, ys, blocked

    def points_in(self, xs, ys, boxes):
        found = set()
        for box in boxes:
            i0 = np.searchsorted(xs, box[0] + HALF - EPSILON, side="left")
            i1 = np.searchsorted(xs, box[2] - HALF + EPSILON, side="right")
            j0 = np.searchsorted(ys, box[1] + HALF - EPSILON, side="left")
            j1 = np.searchsorted(ys, box[3] - HALF + EPSILON, side="right")
            found.update((i, j) for i in range(i0, i1) for j in range(j0, j1))
        return found

    # ROUTING

    def connect(self, net, terminals):
        """Join every terminal (a list of boxes each) to the net's first one. Raises RouteError."""
        terminals = [list(boxes) for boxes in terminals]
        for boxes in terminals:
            for box in boxes:
                if not self.free(net, box):
                    raise RouteError(f"{net}: terminal {box} has no room")
                self.add(net, box)
        if len(terminals) < 2:
            return
        xs, ys, blocked = self.grid(net, terminals)
        tree = self.points_in(xs, ys, terminals[0])
        for boxes in terminals[1:]:
            goal = self.points_in(xs, ys, boxes)
            if goal & tree:
                tree |= goal
                continue
            path = self.search(xs, ys, blocked, tree, goal)
            if path is None:
                raise RouteError(f"{net}: no path to {boxes[0]}")
            for box in self.wires(xs, ys, path):
                self.add(net, box)
            tree |= set(path) | goal

    def search(self, xs, ys, blocked, sources, goal):
        directions = ((1, 0), (-1, 0), (0, 1), (0, -1))
        best = {}
        back = {}
        tie = itertools.count()
        queue = []
        for i, j in sources:
            if not blocked[i, j]:
                for direction in range(4):
                    best[(i, j, direction)] = 0.0
                    heapq.heappush(queue, (0.0, next(tie), (i, j, direction)))
        while queue:
            cost, _, state = heapq.heappop(queue)
            if cost > best.get(state, float("inf")):
                continue
            i, j, heading = state
            if (i, j) in goal:
                return self.unwind(back, state)
            for direction, (di, dj) in enumerate(directions):
                ni, nj = i + di, j + dj
                if not (0 <= ni < len(xs) and 0 <= nj < len(ys)) or blocked[ni, nj]:
                    continue
                step = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                following = (ni, nj, direction)
                total = cost + step + (TURN if direction != heading else 0.0)
                if total < best.get(following, float("inf")) - EPSILON:
                    best[following] = total
                    back[following] = state
                    heapq.heappush(queue, (total, next(tie), following))
        return None

    @staticmethod
    def unwind(back, state):
        path = [state[:2]]
        while state in back:
            state = back[state]
            if state[:2] != path[-1]:
                path.append(state[:2])
        path.reverse()
        return path

    @staticmethod
    def wires(xs, ys, path):
        """Boxes along a path, one for each straight run."""
        runs = []
        start = 0
        for end in range(2, len(path) + 1):
            run = path[start:end]
            if len({i for i, _ in run}) > 1 and len({j for _, j in run}) > 1:
                runs.append((path[start], path[end - 2]))
                start = end - 2
        runs.append((path[start], path[-1]))
        boxes = []
        for (i0, j0), (i1, j1) in runs:
            x0, x1 = sorted((float(xs[i0]), float(xs[i1])))
            y0, y1 = sorted((float(ys[j0]), float(ys[j1])))
            boxes.append((x0 - HALF, y0 - HALF, x1 + HALF, y1 + HALF))
        return boxes
