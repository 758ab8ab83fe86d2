# Signal routing of a placed cell
import itertools
import logging
from collections import Counter, defaultdict

import klayout.db as db
import networkx as nx
import numpy as np
from lclayout import routing_graph, tech_util
from lclayout.graphrouter.graphrouter import GraphRouter
from lclayout.layout.layers import (
    l_abutment_box, l_metal1, l_metal1_pin, l_metal2, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion, l_poly,
    l_poly_contact, l_via1)
from scipy import sparse
from scipy.sparse import csgraph

from icor import finish
from icor import template as templates

ROUTE_ITERATIONS = 100
HISTORY_GROWTH = 0.25
REPAIR_ROUNDS = 6
FILL_PASSES = 3
PIN_WEIGHT = 10 ** 13
SPOT_BIAS = 1 << 20
SPOT_SCALE = 1 << 22
# edge margins of the template for each layer of a routing node's footprint
MARGIN_LAYERS = {l_metal1: 'li1', l_poly: 'poly', l_metal2: 'met1', l_poly_contact: 'licon', l_via1: 'mcon'}
logger = logging.getLogger('icor.route')


class RouterError(Exception):
    """A fault of the router itself, never a placement that does not route."""


def _virtual(node):
    return isinstance(node[0], str) and node[0].startswith('virtual')


def _box(x, y, half_x, half_y):
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def _gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


class Unreachable(Exception):
    """A terminal that no path reaches."""


class Search:
    """A routing graph held as arrays, and the tree of one net grown on it.

    Each arc of the matrix runs in one direction, so the cost of entering a
    node is added to every arc that ends there.
    """

    def __init__(self, nodes, links, virtual):
        """Nodes, their links as {(first, second): weight} over indices, and which nodes are virtual."""
        self.nodes = nodes
        self.index = {node: number for number, node in enumerate(nodes)}
        size = len(nodes)
        pairs = np.array(list(links), dtype=np.int64).reshape(-1, 2)
        weights = np.array(list(links.values()), dtype=float)
        starts = np.concatenate((pairs[:, 0], pairs[:, 1]))
        ends = np.concatenate((pairs[:, 1], pairs[:, 0]))
        order = np.lexsort((ends, starts))
        self.starts = starts[order]
        self.ends = ends[order]
        self.weights = np.concatenate((weights, weights))[order]
        self.virtual = np.asarray(virtual, dtype=bool)
        self.virtual_arcs = self.virtual[self.starts] | self.virtual[self.ends]
        self.size = size
        self.every = np.ones(len(self.starts), dtype=bool)
        self.arc_at = dict(zip(zip(self.starts.tolist(), self.ends.tolist()), range(len(self.starts))))

    @classmethod
    def of_graph(cls, graph, is_virtual=_virtual):
        nodes = list(graph)
        index = {node: number for number, node in enumerate(nodes)}
        links = {}
        for first, second, data in graph.edges(data=True):
            if 'weight' not in data:
                raise RouterError(f'the arc from {first} to {second} has no weight')
            links[(index[first], index[second])] = data['weight']
        return cls(nodes, links, [is_virtual(node) for node in nodes])

    def arcs(self, allowed):
        """Arcs whose both ends are allowed nodes."""
        return allowed[self.starts] & allowed[self.ends]

    def tree(self, terminals, node_cost, arc_cost, kept=None, net=None):
        """Grow a tree from the first terminal, adding the nearest of the others one at a time.

        Every node of the tree starts the search at its own node cost, as in
        lclayout's search, and one Dijkstra run from a root joined to them all
        finds the nearest terminal. Returns the tree's nodes and arcs as indices.
        """
        kept = self.every if kept is None else kept
        ends = self.ends[kept]
        rows = np.bincount(self.starts[kept], minlength=self.size)
        pointers = np.concatenate(([0], np.cumsum(rows)))
        weights = arc_cost[kept] + node_cost[ends]
        tree = [terminals[0]]
        inside = np.zeros(self.size, dtype=bool)
        inside[terminals[0]] = True
        arcs = []
        sinks = sorted(set(terminals) - {terminals[0]})
        while sinks:
            tree_nodes = np.asarray(tree, dtype=np.int64)
            matrix = sparse.csr_matrix(
                (np.concatenate((weights, node_cost[tree_nodes])), np.concatenate((ends, tree_nodes)),
                 np.concatenate((pointers, [pointers[-1] + len(tree_nodes)]))),
                shape=(self.size + 1, self.size + 1))
            distance, previous = csgraph.dijkstra(matrix, directed=True, indices=self.size,
                                                  return_predecessors=True)
            reach = distance[sinks]
            nearest = int(np.argmin(reach))
            if not np.isfinite(reach[nearest]):
                lost = [self.nodes[sink] for sink in sinks if not np.isfinite(distance[sink])]
                raise Unreachable(f'no path from the tree of {net} reaches its terminal {lost[0]}')
            node = sinks.pop(nearest)
            while not inside[node]:
                inside[node] = True
                tree.append(node)
                arcs.append((int(previous[node]), node))
                node = int(previous[node])
        return tree, arcs


def corner_graph(graph, penalty):
    """lclayout's split graph for corner costs (hv_router), as a node list and {(first, second): weight}.

    A node with arcs of more than one orientation becomes one node per
    orientation and one without, (orientation, node), all joined by arcs of
    the penalty; an arc whose orientation both ends have joins those two,
    and any other joins every pair. The nodes come in lclayout's order.
    """
    split = {}
    nodes = []
    index = {}
    links = {}

    def add(node):
        if node not in index:
            index[node] = len(nodes)
            nodes.append(node)
        return index[node]

    def link(first, second, weight):
        one, other = add(first), add(second)
        links.pop((other, one), None)
        links[(one, other)] = weight

    for node in graph:
        orientations = set(data.get('orientation', None) for _, _, data in graph.edges(node, data=True))
        orientations.add(None)
        split[node] = {orientation: (orientation, node) for orientation in orientations}
        if len(orientations) > 1:
            for first, second in itertools.combinations(split[node].values(), 2):
                link(first, second, penalty)
        else:
            add((None, node))
    for first, second, data in graph.edges(data=True):
        if 'weight' not in data:
            raise RouterError(f'the arc from {first} to {second} has no weight')
        orientation = data.get('orientation', None)
        if orientation in split[first] and orientation in split[second]:
            link(split[first][orientation], split[second][orientation], data['weight'])
        else:
            for one, other in itertools.product(split[first].values(), split[second].values()):
                link(one, other, data['weight'])
    return nodes, links, split


class PathFinder(GraphRouter):
    """PathFinder's negotiation over a compiled search.

    It follows lclayout's PathFinderGraphRouter: node cost (1 + h w)(10 p + 1)(1 - s)
    and arc cost b s, with h the node's congestion history, p the nets that
    use it in this iteration, b the arc's base cost over the mean and s the
    net's slack ratio. The history weight w grows by HISTORY_GROWTH every
    iteration, where lclayout holds it at 1, because at 1 the negotiation on
    the dual-rail trees circles without settling.
    """

    def __init__(self, iterations=ROUTE_ITERATIONS, growth=HISTORY_GROWTH):
        self.max_iterations = iterations
        self.growth = growth
        self.iterations = 0

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None,
              is_virtual_node_fn=None):
        """Route on a networkx graph, as lclayout's PathFinderGraphRouter does."""
        self.iterations = 0
        search = Search.of_graph(graph, is_virtual_node_fn or (lambda node: False))
        conflicts = self._sets(node_conflict, search.index, search.size)
        equivalents = self._sets(equivalent_nodes, search.index, search.size)
        trees = self.negotiate(search, signals, reserved_nodes, conflicts, equivalents)
        return None if trees is None else self._graphs(trees, search.nodes)

    def route_corners(self, graph, signals, reserved_nodes, conflicts, is_virtual, penalty):
        """Route with a penalty at every change between horizontal and vertical, as lclayout's HVGraphRouter does.

        Each node with arcs of more than one orientation is split into one
        node per orientation, joined by arcs of the penalty. The split graph
        is built as lclayout builds it, node for node in the same order, but
        as arrays, and the trees are returned on the nodes of the graph.
        conflicts is a boolean matrix over the nodes of the graph in their
        order, each row holding its own node.
        """
        self.iterations = 0
        nodes, links, split = corner_graph(graph, penalty)

        # each split node belongs to one node of the graph
        owners = list(graph)
        owner_index = {node: number for number, node in enumerate(owners)}
        owner = np.array([owner_index[node[1]] for node in nodes], dtype=np.int64)
        search = Search(nodes, links, [is_virtual(node[1]) for node in nodes])
        members = sparse.csr_matrix((np.ones(len(nodes), dtype=bool), (np.arange(len(nodes)), owner)),
                                    shape=(len(nodes), len(owners)))
        conflicts = (members @ conflicts @ members.T).tocsr()
        conflicts.sum_duplicates()
        equivalents = (members @ members.T).tocsr()
        equivalents.sum_duplicates()
        reserved = {net: [split_node for node in members_of for split_node in split[node].values()]
                    for net, members_of in (reserved_nodes or {}).items()}
        terminals = {net: [split[node][None] for node in nodes_of] for net, nodes_of in signals.items()}
        trees = self.negotiate(search, terminals, reserved, conflicts, equivalents)
        return None if trees is None else self._graphs(trees, [node for _, node in nodes])

    def negotiate(self, search, signals, reserved_nodes, conflicts, equivalents):
        """PathFinder's iterations, then one more route of each net around the others.

        Returns each net's tree as node and arc indices, or None past the iteration bound.
        """
        index = search.index
        size = search.size

        # base costs over the mean of the real arcs
        real = ~search.virtual_arcs
        mean = search.weights[real].mean() if real.any() else 1.0
        base = search.weights / mean

        # nodes that each net may not use, and the arcs left to it
        reserved = {net: {index[node] for node in nodes if node in index}
                    for net, nodes in (reserved_nodes or {}).items()}
        taken = set().union(*reserved.values()) if reserved else set()
        kept = {}
        terminals = {}
        for net, nodes in signals.items():
            terminals[net] = [index[node] for node in nodes]
            allowed = np.ones(size, dtype=bool)
            allowed[list(taken - reserved.get(net, set()))] = False
            kept[net] = search.arcs(allowed)
            if not allowed[terminals[net]].all():
                raise Unreachable(f'a terminal of {net} is reserved for another net')
        blocks = np.split(conflicts.indices, conflicts.indptr[1:-1])

        history = np.zeros(size)
        slack = {net: 1.0 for net in signals}
        trees = {}
        for iteration in itertools.count():
            if iteration >= self.max_iterations:
                logger.info('no route after %d PathFinder iterations', iteration)
                return None
            self.iterations = iteration + 1
            weight = self.history_weight(iteration)
            present = np.zeros(size)
            for net in sorted(signals, key=lambda name: (slack[name], name), reverse=True):
                node_cost = (1 + history * weight) * (present * 10 + 1) * (1 - slack[net])
                trees[net] = search.tree(terminals[net], node_cost, base * slack[net], kept[net], net)
                present += self._covered(trees[net][0], blocks, size)

            # nodes that two nets use, or that one uses and another blocks
            used = np.zeros(size, dtype=bool)
            shared = np.zeros(size)
            for nodes, _ in trees.values():
                used[nodes] = True
                shared += self._covered(nodes, blocks, size)
            colliding = np.flatnonzero((shared > 1) & used)
            if len(colliding) == 0:
                logger.info('routed after %d PathFinder iterations', iteration + 1)
                break
            colliding = np.unique(equivalents[colliding].indices)
            history[colliding] += 1

            weights = {}
            for net, (_, arcs) in trees.items():
                found = np.array([search.arc_at[arc] for arc in arcs], dtype=np.int64)
                # one arc at a time in float64, as lclayout sums a tree; the outcome of
                # dvmaj3_2 moved with the rounding of a pairwise or compensated sum
                weights[net] = sum(base[found[~search.virtual_arcs[found]]])
            heaviest = max(weights.values()) or 1.0
            slack = {net: (value / heaviest - 0.5) * 0.1 + 0.5 for net, value in weights.items()}

        # route each net again on its base costs, around the others
        for net in signals:
            blocked = np.zeros(size, dtype=bool)
            for other, (nodes, _) in trees.items():
                if other != net:
                    blocked |= self._covered(nodes, blocks, size).astype(bool)
            if blocked[terminals[net]].any():
                raise Unreachable(f'another net blocks a terminal of {net}')
            trees[net] = search.tree(terminals[net], np.zeros(size), base, kept[net] & search.arcs(~blocked), net)
        return trees

    @staticmethod
    def _graphs(trees, names):
        """Each net's tree of indices as a graph of the nodes they name, without arcs from a node to itself."""
        routed = {}
        for net, (nodes, arcs) in trees.items():
            tree = nx.Graph()
            tree.add_nodes_from(names[node] for node in nodes)
            tree.add_edges_from((names[first], names[second]) for first, second in arcs if names[first] != names[second])
            routed[net] = tree
        return routed

    def history_weight(self, iteration):
        return 1 + self.growth * iteration

    @staticmethod
    def _sets(sets, index, size):
        """A node-to-nodes mapping as a boolean matrix, each node holding itself."""
        rows = list(range(size))
        columns = list(range(size))
        for node, members in (sets or {}).items():
            if node not in index:
                continue
            for member in members:
                if member in index:
                    rows.append(index[node])
                    columns.append(index[member])
        matrix = sparse.csr_matrix((np.ones(len(rows), dtype=bool), (rows, columns)), shape=(size, size))
        matrix.sum_duplicates()
        return matrix

    @staticmethod
    def _covered(nodes, blocks, size):
        """1 at each node of a tree and at each node that one of them blocks."""
        mark = np.zeros(size)
        mark[np.concatenate([blocks[node] for node in nodes])] = 1
        return mark


class ExactRouter(GraphRouter):
    """PathFinder with conflicts taken from the shapes that are really drawn.

    lclayout pairs a node only with nodes on routing layers and draws every via
    enclosure as a square, so it misses via-to-via conflicts and cannot fit the
    directional pads of li.5, licon.8a and met1.5. This wrapper adds those
    conflicts, puts met1 on the template's tracks, lands each pin where a pin
    track crosses a met1 track, and reroutes where two shapes of one net come
    closer than their rule.
    """

    def __init__(self, tech, iterations=ROUTE_ITERATIONS, repairs=REPAIR_ROUNDS):
        self.tech = tech
        self.shapes = None
        self.pathfinder = PathFinder(iterations)
        self.iterations = iterations
        self.repairs = repairs
        self.pin_pitch, self.pin_offset = tech.pin_track[0], 0
        self.frame_span = None
        self.tracks = set(templates.met1_tracks(tech))
        self.failure = None
        self.rounds = 0
        self.iteration_counts = []
        self.banned = set()
        self.clashes = {}
        self.fills = []
        self.licon_cache = None

    def footprint(self, node):
        layer, (x, y) = node
        tech = self.tech
        if layer in (l_metal1, l_poly, l_metal2):
            half = tech.wire_width[layer] // 2
            return {layer: [_box(x, y, half, half)]}
        if layer in tech.via_pads:
            half = tech.via_size[layer] // 2
            prints = {layer: [_box(x, y, half, half)]}
            for pad_layer, (extra_x, extra_y) in tech.via_pads[layer].items():
                prints[pad_layer] = [_box(x, y, half + extra_x, half + extra_y)]
            return prints
        return {}

    def set_frame(self, frame, width):
        """Pin tracks of a cell drawn in its gate columns plus frame sites, and the span between its sides.

        A one-site frame has lclayout's sides. In two sites finish centres the
        gates in their sites, so each side lies half a site outside lclayout's.
        """
        self.pin_offset = templates.pin_offset(self.tech, frame)
        outside = 0 if frame == 1 else self.tech.unit_cell_width // 2
        self.frame_span = (-outside, width + outside)

    def leaves_frame(self, node):
        """True where a node's shapes come nearer a cell side than their edge margin."""
        tech = self.tech
        margins = tech.edge_margins
        reach = [(box.left - margins[MARGIN_LAYERS[layer]], box.right + margins[MARGIN_LAYERS[layer]])
                 for layer, boxes in self.footprint(node).items() for box in boxes]

        # npc around a gate contact, which finish draws later
        if node[0] == l_poly_contact:
            half = tech.via_size[l_poly_contact] // 2 + tech.npc['enclosure'] + margins['npc']
            reach.append((node[1][0] - half, node[1][0] + half))
        left, right = self.frame_span
        return any(low < left or high > right for low, high in reach)

    def spacing(self, first, second):
        rules = self.tech.min_spacing
        return rules.get((first, second), rules.get((second, first)))

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
              equivalent_nodes=None, is_virtual_node_fn=None):
        self.failure = None
        self.banned = set()
        self.iteration_counts = []
        for self.rounds in range(1, self.repairs + 2):
            trees = self._route_once(graph, signals, reserved_nodes, node_conflict,
                                     equivalent_nodes, is_virtual_node_fn)
            if trees is None:
                return None

            # reroute without the nodes that brought two shapes of one net too close
            faults = self.same_net_faults(trees)
            if not faults:
                return trees
            culprits = set().union(*(nodes for _, nodes in faults))
            logger.info('round %d: %s', self.rounds, '; '.join(text for text, _ in faults))
            if not culprits - self.banned:
                break
            self.banned |= culprits
        self.failure = f'shapes of one net too close after {self.rounds} rounds: {faults[0][0]}'
        return None

    def _route_once(self, graph, signals, reserved_nodes, node_conflict, equivalent_nodes, is_virtual_node_fn):
        tech = self.tech
        graph = graph.copy()
        graph.remove_nodes_from(self.banned)

        # met1 runs on the free tracks between the rails only
        graph.remove_nodes_from([node for node in list(graph)
                                 if node[0] == l_metal2 and node[1][1] not in self.tracks])

        # every shape half its spacing inside the cell sides
        if self.frame_span is not None:
            graph.remove_nodes_from([node for node in list(graph) if not _virtual(node) and self.leaves_frame(node)])

        # pins land where a pin track crosses a met1 track, and a pin is never a shortcut
        landings = []
        for node in list(graph):
            if node[0] != l_metal1:
                continue
            x, y = node[1]
            if (x - self.pin_offset) % self.pin_pitch == 0 and y in self.tracks:
                landings.append((l_metal1_pin, (x, y)))
                graph.add_edge(landings[-1], node, weight=1)
        for terminals in signals.values():
            for virtual in terminals:
                if virtual[0] != 'virtual_pin':
                    continue
                graph.remove_edges_from([(virtual, node) for node in list(graph.neighbors(virtual))])
                for landing in landings:
                    graph.add_edge(virtual, landing, weight=PIN_WEIGHT)
        terminal_nodes = {node for terminals in signals.values() for virtual in terminals
                          for node in graph.neighbors(virtual)}

        nodes = [node for node in graph if not _virtual(node)]
        prints = {node: self.footprint(node) for node in nodes}

        # nodes too close to drawn shapes belong to that shape's net
        self.drawn = defaultdict(lambda: defaultdict(db.Region))
        for layer in (l_metal1, l_poly, l_ndiff_contact, l_pdiff_contact, l_ndiffusion, l_pdiffusion):
            for shape in self.shapes[layer].each():
                if not shape.is_text():
                    self.drawn[layer][shape.property('net')].insert(shape.polygon)
        owners = self.owners(prints)

        # drop every node that two nets claim, unless it is a net's own terminal
        reserved = defaultdict(set)
        for net, members in (reserved_nodes or {}).items():
            reserved[net].update(members)
        dropped = set()
        for node, nets in owners.items():
            if len(nets) == 1 and None not in nets:
                reserved[next(iter(nets))].add(node)
            elif node not in terminal_nodes:
                dropped.add(node)
        claimed = Counter(node for members in reserved.values() for node in members)
        dropped |= {node for node, count in claimed.items() if count > 1 and node not in terminal_nodes}

        graph.remove_nodes_from(dropped)
        self._prune(graph)
        kept = nx.node_connected_component(graph, next(iter(next(iter(signals.values())))))
        lost = [net for net, terminals in signals.items() if any(v not in kept for v in terminals)]
        if lost:
            self.failure = f'no path left for {", ".join(sorted(map(str, lost)))}'
            return None
        graph.remove_nodes_from([node for node in list(graph) if node not in kept])

        # conflicts between footprints, lclayout's and those of the shapes really drawn
        nodes = list(graph)
        number = {node: index for index, node in enumerate(nodes)}
        real = [index for index, node in enumerate(nodes) if not _virtual(node)]
        starts, ends = [np.array(real, dtype=np.int64)], [np.array(real, dtype=np.int64)]
        pairs = [(number[node], number[member]) for node, members in (node_conflict or {}).items()
                 if node in number and not _virtual(node) for member in members if member in number]
        reach = 800
        found = self.clashing_pairs([nodes[index] for index in real], reach)
        starts += [np.array(real, dtype=np.int64)[found[0]]]
        ends += [np.array(real, dtype=np.int64)[found[1]]]

        # other nets' met1 near each pin landing
        buckets = defaultdict(list)
        for index in real:
            node = nodes[index]
            buckets[(node[1][0] // reach, node[1][1] // reach)].append(node)
        for index in real:
            landing = nodes[index]
            if landing[0] == l_metal1_pin:
                pairs += [(index, number[other]) for other in buckets_near(buckets, landing, reach)
                          if self.crowds_landing(landing, other)]
        pairs = np.array(pairs, dtype=np.int64).reshape(-1, 2)
        starts.append(pairs[:, 0])
        ends.append(pairs[:, 1])
        starts, ends = np.concatenate(starts), np.concatenate(ends)
        conflicts = sparse.csr_matrix((np.ones(2 * len(starts), dtype=bool),
                                       (np.concatenate((starts, ends)), np.concatenate((ends, starts)))),
                                      shape=(len(nodes), len(nodes)))
        conflicts.sum_duplicates()
        reserved = {net: {node for node in members if node in graph} for net, members in reserved.items()}

        self.pathfinder.iterations = 0
        try:
            trees = self.pathfinder.route_corners(graph, signals, reserved, conflicts,
                                                  is_virtual_node_fn or _virtual, tech.orientation_change_penalty)
        except RouterError:
            raise
        except Exception as error:
            self.failure = str(error)
            return None
        finally:
            self.iteration_counts.append(self.pathfinder.iterations)
        if trees is None:
            self.failure = f'no route within {self.iterations} PathFinder iterations'
        self.terminal_nodes = terminal_nodes
        return trees

    def owners(self, prints):
        """Nets of the drawn shapes that each node's footprint comes too close to."""
        owners = defaultdict(set)
        layers = {layer for prints_of_node in prints.values() for layer in prints_of_node}
        for layer in layers:
            # every node's box on this layer, kept apart
            boxes, nodes_at = _kept_apart((box, node) for node, prints_of_node in prints.items()
                                          for box in prints_of_node.get(layer, ()))
            for drawn_layer, by_net in self.drawn.items():
                rule = self.spacing(layer, drawn_layer)
                if rule is None:
                    continue
                for net, region in by_net.items():
                    for polygon in boxes.interacting(region.sized(rule - 1)).each():
                        for node in nodes_at[polygon.bbox()]:
                            owners[node].add(net)
        return owners

    def clashing_pairs(self, nodes, reach):
        """Positions in nodes of the pairs whose footprints clash, or whose npc only a licon could bridge, each pair once.

        A clash depends only on the two layers and the offset, so each offset
        of the grid within reach is tried once, and then looked up at every
        node of the first layer at once.
        """
        by_layer = defaultdict(list)
        for index, node in enumerate(nodes):
            by_layer[node[0]].append(index)
        layers = sorted(by_layer, key=str)
        at = {layer: np.array(by_layer[layer], dtype=np.int64) for layer in layers}
        spots = {layer: np.array([nodes[index][1] for index in by_layer[layer]], dtype=np.int64).reshape(-1, 2)
                 for layer in layers}

        def key(x, y):
            return (x + SPOT_BIAS) * SPOT_SCALE + (y + SPOT_BIAS)

        def offsets(first, second):
            """Offsets within reach from a node of the first layer to one of the second, each pair once."""
            found = []
            xs_first, xs_second = np.unique(spots[first][:, 0]), np.unique(spots[second][:, 0])
            ys_first, ys_second = np.unique(spots[first][:, 1]), np.unique(spots[second][:, 1])
            for dx in np.unique(xs_second[None, :] - xs_first[:, None]).tolist():
                if abs(dx) >= reach:
                    continue
                for dy in np.unique(ys_second[None, :] - ys_first[:, None]).tolist():
                    if abs(dy) < reach and (first != second or (dx, dy) > (0, 0)):
                        found.append((dx, dy))
            return found

        def pairs_at(first, second, wanted):
            keys = key(spots[second][:, 0], spots[second][:, 1])
            order = np.argsort(keys)
            ordered = keys[order]
            starts = key(spots[first][:, 0], spots[first][:, 1])
            for dx, dy in wanted:
                targets = starts + dx * SPOT_SCALE + dy
                found = np.minimum(np.searchsorted(ordered, targets), len(ordered) - 1)
                hits = np.flatnonzero(ordered[found] == targets)
                yield at[first][hits], at[second][order[found[hits]]]

        firsts, seconds = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
        for number, first in enumerate(layers):
            for second in layers[number:]:
                wanted = [offset for offset in offsets(first, second) if self.offset_clash(first, second, *offset)]
                for one, other in pairs_at(first, second, wanted):
                    firsts.append(one)
                    seconds.append(other)

        # gate contacts whose npc squares meet awkwardly
        if l_poly_contact in by_layer:
            wanted = [offset for offset in offsets(l_poly_contact, l_poly_contact)
                      if finish.npc_awkward(self.tech, *offset)]
            for one, other in pairs_at(l_poly_contact, l_poly_contact, wanted):
                keep = [self.npc_corner(nodes[first], nodes[second]) for first, second in zip(one.tolist(), other.tolist())]
                firsts.append(one[np.array(keep, dtype=bool)])
                seconds.append(other[np.array(keep, dtype=bool)])
        return np.concatenate(firsts), np.concatenate(seconds)

    def pieces(self, tree):
        """Footprints of a routed tree by layer, each with a node that made it."""
        tech = self.tech
        pieces = defaultdict(list)
        for node in tree.nodes:
            if _virtual(node) or node[0] == l_metal1_pin:
                continue
            for layer, boxes in self.footprint(node).items():
                pieces[layer] += [(box, node) for box in boxes]
        for first, second in tree.edges:
            if _virtual(first) or _virtual(second) or first[0] != second[0] or first[0] not in tech.routing_layers:
                continue
            (x1, y1), (x2, y2) = first[1], second[1]
            half = tech.wire_width[first[0]] // 2
            wire = db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            pieces[first[0]] += [(wire, first), (wire, second)]
        return pieces

    def same_net_faults(self, trees):
        """Pairs of shapes of one net that do not touch and break a spacing rule.

        A poly gap of one net is filled instead where the fill keeps its rules
        to every other shape, and the fills wait in self.fills for drawing.
        """
        tech = self.tech
        pieces = {net: self.pieces(tree) for net, tree in trees.items()}
        poly = {}
        for net in trees:
            poly[net] = self.drawn[l_poly].get(net, db.Region()).dup()
            for box, _ in pieces[net][l_poly]:
                poly[net].insert(box)
        self.fills = []
        faults = []
        for net, tree in trees.items():
            others = db.Region()
            for other, shapes in poly.items():
                if other != net:
                    others += shapes

            # Wires on one layer that do not touch, and notches that lclayout
            # leaves because they are wider than what it fills
            for layer in (l_poly, l_metal1, l_metal2):
                region = self.drawn[layer].get(net, db.Region()).dup()
                for box, _ in pieces[net][layer]:
                    region.insert(box)
                rule = self.spacing(layer, layer)
                region.merge()

                # The fills of separate gaps can ring a hole that none of them
                # covers, so poly is checked again with its fills until no gap
                # is left, a gap cannot be filled, or the passes run out.
                for passes in itertools.count(1):
                    apart = list(region.isolated_check(rule).each())
                    pairs = apart + [pair for pair in region.notch_check(rule).each()
                                     if pair.distance() >= tech.minimum_notch.get(layer, 0)]
                    fills = []
                    for number, pair in enumerate(pairs):
                        if layer == l_poly and passes <= FILL_PASSES:
                            fill = self.poly_fill(pair, others, joins=number < len(apart))
                            if fill is not None:
                                fills.append(fill)
                                continue
                        spot = pair.bbox().enlarged(1, 1)
                        nodes = {node for box, node in pieces[net][layer] if box.touches(spot)}
                        faults.append((f'{net} {layer} at {pair.bbox().center()}', self._culprits(nodes)))
                    self.fills += [(net, fill) for fill in fills]
                    if not fills or len(fills) < len(pairs):
                        break
                    for fill in fills:
                        region.insert(fill)
                    region.merge()

                # Pads and strips of one net that meet only near a corner leave
                # a neck under poly.1a or li.1, which the checks above take as one
                # shape. Drawn li1 strips count. Drawn poly does not, because a
                # neck of the gates alone is no reroute's to mend.
                if layer in (l_poly, l_metal1):
                    shapes = region
                    if layer == l_poly:
                        shapes = db.Region()
                        for box, _ in pieces[net][layer]:
                            shapes.insert(box)
                        shapes.merge()
                    for pair in shapes.width_check(tech.minimum_width[layer]).each():
                        spot = pair.bbox().enlarged(1, 1)
                        nodes = {node for box, node in pieces[net][layer] if box.touches(spot)}
                        faults.append((f'{net} {layer} neck at {pair.bbox().center()}', self._culprits(nodes)))

            # cuts, which must be whole squares
            for group in ((l_poly_contact, l_ndiff_contact, l_pdiff_contact), (l_via1,)):
                cuts = [(box, node) for layer in group for box, node in pieces[net][layer]]
                for layer in group:
                    cuts += [(polygon.bbox(), None) for polygon in self.drawn[layer].get(net, db.Region()).each()]
                rule = self.spacing(group[0], group[0])
                for (box, node), (other, other_node) in itertools.combinations(cuts, 2):
                    if box != other and _gap(box, other) < rule:
                        nodes = {node, other_node} - {None}
                        faults.append((f'{net} {group[0]} at {box.center()}', self._culprits(nodes)))

            # npc of two gate contacts that finish could only bridge over a licon
            contacts = [node for node in tree.nodes if node[0] == l_poly_contact]
            for first, second in itertools.combinations(contacts, 2):
                if self.npc_corner(first, second):
                    faults.append((f'{net} npc corner at {first[1]}', self._culprits({first, second})))
        return faults

    def poly_fill(self, pair, others, joins=True):
        """The box that closes a poly gap of one net, or None where it would break a rule.

        A fill that joins two shapes must run along at least the poly width of
        both; a fill that closes a notch of one shape need not.
        """
        first, second = pair.first.bbox(), pair.second.bbox()
        if first.width() == 0 and second.width() == 0:
            box = db.Box(min(first.left, second.left), max(first.bottom, second.bottom),
                         max(first.left, second.left), min(first.top, second.top))
        elif first.height() == 0 and second.height() == 0:
            box = db.Box(max(first.left, second.left), min(first.bottom, second.bottom),
                         min(first.right, second.right), max(first.bottom, second.bottom))
        else:
            return None
        if box.width() <= 0 or box.height() <= 0:
            return None

        # a join along less than poly.1a of the two edges leaves a neck
        along = box.height() if first.width() == 0 else box.width()
        if joins and along < self.tech.minimum_width[l_poly]:
            return None
        fill = db.Region(box)
        keep = [(others, self.spacing(l_poly, l_poly))]
        for layer in (l_ndiffusion, l_pdiffusion, l_ndiff_contact, l_pdiff_contact):
            shapes = db.Region()
            for region in self.drawn[layer].values():
                shapes += region
            keep.append((shapes, self.spacing(l_poly, layer)))
        for shapes, rule in keep:
            if not fill.interacting(shapes).is_empty() or not fill.separation_check(shapes, rule).is_empty():
                return None
        return box

    def _culprits(self, nodes):
        """Vias before wires, and never a terminal."""
        nodes = {node for node in nodes if node not in self.terminal_nodes}
        vias = {node for node in nodes if node[0] in self.tech.via_pads}
        return vias or nodes

    def crowds_landing(self, landing, other):
        """Another net's met1 on a pin's track near the pin, or its mcon pad too near the landing's.

        On the 0.34 um met1 pitch an mcon pad on the neighbouring track comes
        0.11 um from the landing's pad, where met1.2 asks 0.14 um.
        """
        tech = self.tech
        x, y = landing[1]
        if other[0] == l_metal2:
            return other[1][1] == y and abs(other[1][0] - x) <= tech.pin_keepout
        if other[0] == l_via1 and other[1][1] != y:
            pad_x, pad_y = (size // 2 for size in tech.landing_via['met1'])
            return _gap(_box(x, y, pad_x, pad_y), self.footprint(other)[l_metal2][0]) < tech.landing_clearance
        return False

    def offset_clash(self, first, second, dx, dy):
        """clash() of two footprints, which depends only on their layers and offset."""
        key = (first, second, dx, dy)
        if key not in self.clashes:
            self.clashes[key] = self.clash(self.footprint((first, (0, 0))), self.footprint((second, (dx, dy))))
        return self.clashes[key]

    def npc_corner(self, first, second):
        """Two gate contacts whose npc finish can only bridge over a diffusion licon."""
        if first[0] != l_poly_contact or second[0] != l_poly_contact:
            return False
        (x1, y1), (x2, y2) = first[1], second[1]
        if not finish.npc_awkward(self.tech, x2 - x1, y2 - y1):
            return False
        bridge = db.Region(finish.npc_bridge(self.tech, (x1, y1), (x2, y2)))
        return not bridge.interacting(self.licons()).is_empty()

    def licons(self):
        """The diffusion licons drawn, as one region, kept while self.drawn stays the same."""
        if self.licon_cache is None or self.licon_cache[0] is not self.drawn:
            region = db.Region()
            for layer in (l_ndiff_contact, l_pdiff_contact):
                for shapes in self.drawn[layer].values():
                    region += shapes
            self.licon_cache = (self.drawn, region)
        return self.licon_cache[1]

    def clash(self, first, second):
        for layer, boxes in first.items():
            for other_layer, other_boxes in second.items():
                rule = self.spacing(layer, other_layer)
                if rule is None:
                    continue
                if any(_gap(a, b) < rule for a in boxes for b in other_boxes):
                    return True
        return False

    @staticmethod
    def _prune(graph):
        while True:
            loose = [node for node in graph if graph.degree(node) <= 1 and not _virtual(node)]
            if not loose:
                return
            graph.remove_nodes_from(loose)


def buckets_near(buckets, node, reach):
    column, row = node[1][0] // reach, node[1][1] // reach
    for dx, dy in itertools.product((-1, 0, 1), repeat=2):
        yield from buckets.get((column + dx, row + dy), ())


# lclayout's routing graph checks, every point at once

def _kept_apart(items):
    """Shapes of (shape, key) pairs in one region, kept apart, and the keys of each shape's box."""
    region = db.Region()
    region.merged_semantics = False
    at = defaultdict(list)
    for shape, key in items:
        region.insert(shape)
        at[shape.bbox()].append(key)
    return region, at


def _selected(points, margin, select):
    """The points whose box of half-size margin select() keeps, in the order given."""
    points = list(points)
    boxes, at = _kept_apart((db.Box(point[0] - margin, point[1] - margin, point[0] + margin, point[1] + margin), point)
                            for point in points)
    chosen = {point for polygon in select(boxes).each() for point in at[polygon.bbox()]}
    return [point for point in points if point in chosen]


def points_interacting(points, region, margin):
    """lclayout's interacting(): the points within margin of the region, touching included."""
    return _selected(points, margin, lambda boxes: boxes.interacting(region))


def points_inside(points, region, margin):
    """lclayout's inside(): the points whose box of half-size margin lies inside the region."""
    return _selected(points, margin, lambda boxes: boxes.inside(region))


def points_closer(points, region, margin):
    """The points for which lclayout's is_closer_than() holds: their box overlaps the region."""
    return set(_selected(points, margin, lambda boxes: boxes.overlapping(region)))


def edges_inside(graph, region, margin):
    """lclayout's edges_inside(): the graph edges whose path of half-width margin lies inside the region."""
    edges = list(graph.edges)
    paths, at = _kept_apart((db.Path([db.Point(x1, y1), db.Point(x2, y2)], margin, margin, margin).polygon(), edge)
                            for edge in edges for (_, (x1, y1)), (_, (x2, y2)) in [edge])
    # a path's box names its segment, and every edge of one segment has the same path
    chosen = {edge for polygon in paths.inside(region).each() for edge in at[polygon.bbox()]}
    return [edge for edge in edges if edge in chosen]


def create_virtual_terminal_nodes(graph, terminals_by_net, io_pins, tech):
    """lclayout's create_virtual_terminal_nodes(), then the pieces of grid that hold no terminal are dropped.

    Every wire edge of lclayout's graph carries a loop on its first node, so
    its pruning of dead ends never removes a stray piece, and the graph fails
    its connectivity check. On the 2.72 um rows a poly row between a rail and
    its diffusion is such a piece.
    """
    virtual = routing_graph.create_virtual_terminal_nodes(graph, terminals_by_net, io_pins, tech)
    for piece in list(nx.connected_components(graph)):
        if not any(_virtual(node) for node in piece):
            graph.remove_nodes_from(piece)
    return virtual


def remove_illegal_routing_edges(graph, shapes, tech):
    """lclayout's remove_illegal_routing_edges(), with each layer's points checked at once."""
    spacing = tech_util.spacing_graph(tech.min_spacing)
    regions = {layer: db.Region(layer_shapes) for layer, layer_shapes in shapes.items()}

    # fill around the cell, so that routes keep half of each spacing to the outline
    for via_layer, region in regions.items():
        if via_layer in spacing:
            half = max(spacing[via_layer][other]['min_spacing'] for other in spacing[via_layer]) // 2
            cell = db.Region()
            cell.insert(shapes[l_abutment_box])
            cell += region
            around = db.Region()
            around.insert(cell.bbox())
            around.size(10 + half)
            around -= cell.sized(half)
            region.insert(around)

    # points of wires and of vias on each layer, and the margin each other layer asks
    wires = defaultdict(set)
    vias = defaultdict(set)
    for (first, start), (second, end) in graph.edges:
        if first != second:
            vias[routing_graph.via_layers[first][second]['layer']].add(start)
        else:
            wires[first].update((start, end))
    close = defaultdict(set)
    for layer, points in wires.items():
        for other in spacing[layer]:
            if other != layer:
                margin = (tech.wire_width.get(layer, 0) + 1) // 2 + spacing[layer][other]['min_spacing']
                close[('wire', layer)] |= points_closer(points, regions[other], margin)
    for layer, points in vias.items():
        if layer not in spacing:
            continue
        for other in spacing[layer]:
            if other != layer and other in spacing:
                margin = (tech.via_size[layer] + 1) // 2 + spacing[layer][other]['min_spacing']
                close[('via', layer)] |= points_closer(points, regions[other], margin)

    illegal = []
    for edge in graph.edges:
        (first, start), (second, end) = edge
        if first != second:
            if start in close[('via', routing_graph.via_layers[first][second]['layer'])]:
                illegal.append(edge)
        elif start in close[('wire', first)] or end in close[('wire', first)]:
            illegal.append(edge)
    graph.remove_edges_from(illegal)
    graph.remove_nodes_from([node for node in graph if graph.degree(node) < 1])
