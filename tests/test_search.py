# The compiled search against lclayout's own, and PathFinder's bounds
import networkx as nx
import numpy as np
import pytest
from lclayout.graphrouter.signal_router import shortest_path

from icor import route

NODE_COSTS = {'s': 0.5, 'a': 0.2, 'b': 3.0, 't': 0.5, 'c': 0.1}


def two_paths(first_via):
    """s to t through a or b, two arcs each; the arcs through b are cheaper but b is dear."""
    graph = nx.Graph()
    weights = {'a': (2.0, 2.0), 'b': (1.0, 1.5)}
    for via in (first_via, 'b' if first_via == 'a' else 'a'):
        graph.add_edge('s', via, weight=weights[via][0])
        graph.add_edge(via, 't', weight=weights[via][1])
    return graph


def cost(graph, path):
    """lclayout's cost of a path: the first node's cost, then each arc and the node it enters."""
    total = NODE_COSTS[path[0]]
    for first, second in zip(path, path[1:]):
        total += graph[first][second]['weight'] + NODE_COSTS[second]
    return total


def compiled_path(graph, terminals):
    search = route.Search.of_graph(graph, lambda node: False)
    node_cost = np.array([NODE_COSTS[node] for node in search.nodes])
    nodes, arcs = search.tree([search.index[node] for node in terminals], node_cost, search.weights)
    tree = nx.Graph()
    tree.add_edges_from((search.nodes[first], search.nodes[second]) for first, second in arcs)
    return nx.shortest_path(tree, terminals[0], terminals[1])


@pytest.mark.parametrize('first_via', ['a', 'b'])
def test_path_cost_equals_lclayouts_search(first_via):
    graph = two_paths(first_via)
    theirs = shortest_path(graph, {'s'}, {'t'}, NODE_COSTS.get, lambda arc: graph[arc[0]][arc[1]]['weight'])
    ours = compiled_path(graph, ['s', 't'])
    print(f'paths given through {first_via} first: lclayout {theirs} costs {cost(graph, theirs)}, '
          f'compiled {ours} costs {cost(graph, ours)}')
    assert cost(graph, ours) == pytest.approx(cost(graph, theirs))
    assert ours == ['s', 'a', 't']


def test_tree_joins_the_nearest_terminal_first():
    graph = two_paths('a')
    graph.add_edge('t', 'c', weight=1.0)
    search = route.Search.of_graph(graph, lambda node: False)
    node_cost = np.array([NODE_COSTS[node] for node in search.nodes])
    terminals = [search.index[node] for node in ('t', 's', 'c')]
    nodes, arcs = search.tree(terminals, node_cost, search.weights)
    order = [search.nodes[node] for node in nodes]
    print(f'tree grown from t: {order}')
    assert order.index('c') < order.index('s')
    assert len(arcs) == len(nodes) - 1


def test_unreachable_terminal_fails_by_name():
    graph = two_paths('a')
    graph.add_edge('island', 'shore', weight=1.0)
    search = route.Search.of_graph(graph, lambda node: False)
    terminals = [search.index['s'], search.index['t'], search.index['shore']]
    with pytest.raises(route.Unreachable, match="no path from the tree of Y reaches its terminal shore"):
        search.tree(terminals, np.zeros(search.size), search.weights, net='Y')


def test_an_arc_without_a_weight_fails():
    graph = nx.Graph()
    graph.add_edge('s', 't')
    with pytest.raises(route.RouterError, match='the arc from s to t has no weight'):
        route.Search.of_graph(graph)


def test_history_weight_grows_each_iteration():
    finder = route.PathFinder(iterations=10, growth=0.25)
    weights = [finder.history_weight(iteration) for iteration in range(4)]
    print(f'history weights of the first four iterations: {weights}')
    assert weights == [1, 1.25, 1.5, 1.75]


def crossing_nets():
    """Net A must pass through the only node that net B needs."""
    graph = nx.Graph()
    column = [('metal1', (0, y)) for y in (0, 185, 370, 555)]
    for first, second in zip(column, column[1:]):
        graph.add_edge(first, second, weight=18500, orientation='v')
    signals = {'A': [('virtual', 'A', 0), ('virtual', 'A', 1)], 'B': [('virtual', 'B', 2), ('virtual', 'B', 3)]}
    graph.add_edge(signals['A'][0], column[0], weight=1000)
    graph.add_edge(signals['A'][1], column[3], weight=1000)
    graph.add_edge(signals['B'][0], column[1], weight=1000)
    graph.add_edge(signals['B'][1], column[2], weight=1000)
    return graph, signals


@pytest.mark.parametrize('bound', [1, 7])
def test_one_round_stops_at_its_iteration_bound(bound):
    graph, signals = crossing_nets()
    finder = route.PathFinder(iterations=bound)
    conflicts = {node: {node} for node in graph}
    print(f'routing two nets that share one wire, at most {bound} iterations')
    assert finder.route(graph, signals, node_conflict=conflicts,
                        is_virtual_node_fn=lambda node: node[0] == 'virtual') is None
    print(f'iterations run: {finder.iterations}')
    assert finder.iterations == bound


def test_two_nets_apart_route_in_one_iteration():
    graph, signals = crossing_nets()
    graph.add_edge(signals['B'][0], ('metal1', (400, 185)), weight=1000)
    graph.add_edge(('metal1', (400, 185)), ('metal1', (400, 370)), weight=18500, orientation='v')
    graph.add_edge(('metal1', (400, 370)), signals['B'][1], weight=1000)
    graph.remove_edge(signals['B'][0], ('metal1', (0, 185)))
    graph.remove_edge(signals['B'][1], ('metal1', (0, 370)))
    finder = route.PathFinder(iterations=5)
    trees = finder.route(graph, signals, node_conflict={node: {node} for node in graph},
                         is_virtual_node_fn=lambda node: node[0] == 'virtual')
    print({net: sorted(tree.nodes) for net, tree in trees.items()})
    assert finder.iterations == 1
    assert ('metal1', (400, 185)) in trees['B'] and ('metal1', (0, 185)) in trees['A']


def oriented_graph():
    """A corner at b, a via at c, and a loop at d, with unequal weights."""
    graph = nx.Graph()
    graph.add_edge(('metal1', (0, 0)), ('metal1', (100, 0)), weight=3, orientation='h')
    graph.add_edge(('metal1', (100, 0)), ('metal1', (100, 100)), weight=5, orientation='v')
    graph.add_edge(('metal1', (100, 100)), ('poly', (100, 100)), weight=7)
    graph.add_edge(('poly', (100, 100)), ('poly', (200, 100)), weight=11, orientation='h')
    graph.add_edge(('poly', (200, 100)), ('poly', (200, 100)), weight=13, orientation='h')
    return graph


@pytest.mark.parametrize('penalty', [1, 100])
def test_corner_graph_is_lclayouts(penalty):
    from lclayout.graphrouter.hv_router import _build_hv_routing_graph
    graph = oriented_graph()
    theirs, _, _ = _build_hv_routing_graph(graph, orientation_change_penalty=penalty)
    nodes, links, _ = route.corner_graph(graph, penalty)
    print(f'{len(nodes)} split nodes, {len(links)} arcs at corner cost {penalty}')
    assert nodes == list(theirs)
    ours = {frozenset((nodes[first], nodes[second])): weight for (first, second), weight in links.items()}
    assert ours == {frozenset((first, second)): data['weight'] for first, second, data in theirs.edges(data=True)}


def test_corner_graph_without_a_weight_fails():
    graph = oriented_graph()
    graph.add_edge(('metal1', (0, 0)), ('metal1', (0, 100)), orientation='v')
    with pytest.raises(route.RouterError, match='has no weight'):
        route.corner_graph(graph, 1)


def square_region():
    import klayout.db as db
    return db.Region(db.Box(0, 0, 1000, 1000))


@pytest.mark.parametrize('points', [[(1100, 500), (1101, 500), (500, 500)], [(500, 500), (1101, 500), (1100, 500)]])
def test_point_checks_match_lclayouts(points):
    from lclayout.layout import geometry_helpers as helpers
    region = square_region()
    print(f'points {points} against a 1 um square, margin 100 nm')
    assert route.points_interacting(points, region, 100) == helpers.interacting(points, region, 100)
    assert route.points_interacting(points, region, 100) == [point for point in points if point != (1101, 500)]
    assert route.points_inside(points, region, 100) == helpers.inside(points, region, 100) == [(500, 500)]
    closer = {point for point in points if helpers.is_closer_than(point, region, 100)}
    assert route.points_closer(points, region, 100) == closer == {(500, 500)}


def test_edge_check_matches_lclayouts():
    from lclayout.layout import geometry_helpers as helpers
    graph = nx.Graph()
    graph.add_edge(('metal1', (100, 500)), ('metal1', (900, 500)))
    graph.add_edge(('metal1', (900, 500)), ('metal1', (1200, 500)))
    graph.add_edge(('metal2', (100, 500)), ('metal2', (900, 500)))
    region = square_region()
    assert route.edges_inside(graph, region, 1) == helpers.edges_inside(graph, region, 1)
    assert len(route.edges_inside(graph, region, 1)) == 2
